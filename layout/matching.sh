#!/bin/sh
# Matching and via figures of the drawn core: device table from the GDS, then the figures
set -e
: "${SIGNOFF_DIR:?set by signoff}" "${SIGNOFF_NETLIST:?set by signoff}"
gds=build/layout/gilbert_core.gds
test -s "$gds" || { echo "matching.sh: no layout at $gds" >&2; exit 1; }
klayout -zz -r layout/positions.py -rd gds="$gds" -rd out="$SIGNOFF_DIR/positions.txt"
python3 -m mixer_measure.placement "$SIGNOFF_DIR/positions.txt" "$SIGNOFF_NETLIST"
