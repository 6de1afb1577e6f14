#!/bin/sh
# Run a study deck
# Usage: run_study.sh DECK CORNER NETLIST FOLDER [NAME=VALUE ...]
# CORNER is tt, ss_cold or ff_hot. NAME=VALUE replaces a value on the deck's first .param line.
set -e
deck=$(realpath "$1")
corner_name=$2
corner=$(realpath "$(dirname "$0")/corner_$2.inc")
netlist=$(realpath "$3")
folder=$4
shift 4

# Set up the run folder
mkdir -p "$folder"
cd "$folder"
cp "$corner" corner.inc
cp "$(dirname "$deck")/../../benches/turnoff.inc" turnoff.inc
echo ".include \"$netlist\"" > cell.inc
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n' > .spiceinit

# Override parameters
cp "$deck" deck.sp
for pair in "$@"; do
    name=${pair%%=*}
    value=${pair#*=}
    sed -i -E "0,/^\.param /s/^(\.param .*\b$name=)[^ ]+/\1$value/" deck.sp
done

# Run and print the measures
echo "running $(basename "$deck") at $corner_name in $folder"
start=$(date +%s)
SPICE_USERINIT_DIR=$PWD OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1
echo "done in $(( $(date +%s) - start )) s"
grep -E '^[a-z_0-9]+ += ' run.log | sed -E 's/ +(from|at)=.*//' || true
