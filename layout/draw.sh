#!/bin/sh
# Draws gilbert_core into build/layout: the kit's PCells, then Magic's placement and wiring
set -e
kit=$PDK_ROOT/ihp-sg13g2/libs.tech
mkdir -p build/layout
rm -f build/layout/gilbert_core.gds

# PCells one after the other, in one KLayout process
KLAYOUT_PATH=$kit/klayout klayout -zz -r layout/pcell.py -rd table=layout/pcells.txt -rd out=build/layout/cells

# Magic stops at a Tcl error without writing the GDS, which the test below catches
cd build/layout
magic -dnull -noconsole -rcfile $kit/magic/ihp-sg13g2.magicrc ../../layout/gilbert_core.tcl < /dev/null > magic.log 2>&1
test -s gilbert_core.gds || { tail -20 magic.log; echo "draw.sh: no GDS written, see build/layout/magic.log" >&2; exit 1; }
echo "wrote build/layout/gilbert_core.gds"
