* Gate voltage of the reference's 5 V NMOS against drain current
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option scale=1e-6

* Bias na's device alone at 1 V drain, body at VSS
Xn d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=4
Vd d 0 1
Vg g 0 0
Vs s 0 0

* Sweep the gate at each temperature, source on the body and 0.1 V above it
.control
set num_threads=1
foreach t -40 27 85
  option temp=$t
  foreach vs 0 0.1
    alter Vs dc=$vs
    dc Vg 0.2 1.3 0.001
    wrdata sweep_{$t}_{$vs}.txt -i(Vd)
  end
end
quit
.endc
.end
