# A row of devices over a routing channel

from . import rules
from .cell import Cell
from .geometry import Box, Drawing, snap_down, snap_up, span
from .primitives import PowerSwitch

TERMINALS = PowerSwitch.terminals
NEXT = {"m1": ("via1", "m2"), "m2": ("via2", "m3"), "m3": ("via3", "m4")}
VIA_AREA = {"via1": rules.VIA1_AREA, "via2": rules.VIA2_AREA, "via3": rules.VIA3_AREA}


def stack_to_m4(drawing, box, layer):
    """Vias and pads from a terminal's box on layer up to metal4; returns the metal4 pad."""
    while layer != "m4":
        via, upper = NEXT[layer]
        height = max(VIA_AREA[via], box.height - 2 * rules.VIA_INSET)
        cut = Box(box.x0 + rules.VIA_INSET, box.cy - height // 2, box.x1 - rules.VIA_INSET, box.cy - height // 2 + height)
        drawing.paint(via, cut)
        pad = cut.grow(rules.VIA_INSET)
        least = -(-rules.MIN_AREA[upper] // pad.width)
        if pad.height < least:
            grow = snap_up((least - pad.height + 1) // 2)
            pad = pad.grow(0, grow)
        box = drawing.paint(upper, pad)
        layer = upper
    return box


class RoutedRow(Cell):
    """Devices side by side on one baseline, wired through metal3 tracks below them.

    Every terminal drops on metal4 from a via stack at its lower edge to its
    net's track. A device names its own terminals and gives the box and x of
    each drop (PowerSwitch, ResistorString). Nets in power take full-width
    tracks at the bottom of the channel, in order, and a net in reach has its
    track stretched over the x positions given.
    """

    def __init__(self, name, ports, devices, power=(), reach=None):
        for instance, device, nets in devices:
            if not isinstance(device, Cell) or not hasattr(device, "terminals") or not hasattr(device, "drops"):
                raise ValueError(f"device {instance} must be a PowerSwitch, a ResistorString "
                                 f"or another primitive that gives its terminals and drops")
            if sorted(nets) != sorted(device.terminals):
                raise ValueError(f"device {instance} needs nets for {', '.join(device.terminals)}")
        names = [instance for instance, _, _ in devices]
        if len(set(names)) != len(names):
            raise ValueError("two devices share an instance name")
        used = {net for _, _, nets in devices for net in nets.values()}
        missing = [port for port in ports if port not in used]
        if missing:
            raise ValueError(f"ports {', '.join(missing)} reach no device")
        self.ports = tuple(ports)
        self.devices_list = list(devices)
        self.power = tuple(power)
        self.reach = {net: tuple(sorted(xs)) for net, xs in (reach or {}).items()}
        unknown = [net for net in self.reach if net not in used]
        if unknown:
            raise ValueError(f"nets {', '.join(unknown)} to reach are on no device")
        super().__init__(name)

    def parameters(self):
        return (self.ports, self.power, tuple(sorted(self.reach.items())), tuple((instance, device.key(), tuple(sorted(nets.items())))
                                              for instance, device, nets in self.devices_list))

    def children(self):
        seen = []
        for _, device, _ in self.devices_list:
            if device not in seen:
                seen.append(device)
        return seen

    def draw(self):
        d = Drawing()

        # Place the devices on one baseline
        x = 0
        drops, gaps = [], []
        for instance, device, nets in self.devices_list:
            box = device.drawing().bbox
            placed = d.place(device, instance, x - box.x0, -box.y0)
            for terminal, (x0, under, layer) in device.drops(placed).items():
                pad = stack_to_m4(d, Box(x0, under.y0, x0 + rules.DROP, under.y1), layer)
                drops.append((nets[terminal], pad))
            x += box.width
            gaps.append(Box(x, 0, x + rules.DEVICE_GAP, rules.DEVICE_GAP))
            x += rules.DEVICE_GAP
        gaps.pop()
        row = span([placement.bbox for placement in d.placements])

        # Assign tracks, signal nets packed from the top, power nets full width at the bottom
        extent = {}
        for net, pad in drops:
            low, high = extent.get(net, (pad.x0, pad.x1))
            extent[net] = (min(low, pad.x0), max(high, pad.x1))
        for net, xs in self.reach.items():
            extent[net] = (min(extent[net][0], xs[0]), max(extent[net][1], xs[-1]))
        for net in self.power:
            extent[net] = (row.x0, row.x1)
        levels = []
        for net in sorted((net for net in extent if net not in self.power), key=lambda net: extent[net]):
            for level in levels:
                if extent[level[-1]][1] + rules.TRACK_SPACE <= extent[net][0]:
                    level.append(net)
                    break
            else:
                levels.append([net])
        y = row.y0 - rules.CHANNEL_MARGIN
        tracks = {}
        for level in levels:
            for net in level:
                tracks[net] = Box(extent[net][0], y - rules.TRACK, extent[net][1], y)
            y -= rules.TRACK + rules.TRACK_SPACE
        for net in self.power:
            tracks[net] = Box(row.x0, y - rules.POWER_TRACK, row.x1, y)
            y -= rules.POWER_TRACK + rules.TRACK_SPACE

        # Draw the tracks and the drops onto them
        for net, track in tracks.items():
            d.paint("m3", track)
            d.anchor(f"track_{net}", track)
        for net, pad in drops:
            track = tracks[net]
            d.paint("m4", Box(pad.x0, track.y0, pad.x1, pad.y1))
            d.paint("via3", Box(pad.x0, track.y0, pad.x1, track.y1).grow(-rules.VIA_INSET))

        # Label the ports at the left end of their tracks
        for net in self.ports:
            track = tracks[net]
            d.label(net, "m3", Box(track.x0, track.y0, min(track.x1, track.x0 + rules.PIN_LENGTH), track.y1))
        for gap in gaps:
            d.anchor("gaps", Box(gap.x0, y, gap.x1, row.y1))
        return d

    def devices(self):
        return [f"X{instance} {' '.join(nets[terminal] for terminal in device.terminals)} {device.name}"
                for instance, device, nets in self.devices_list]
