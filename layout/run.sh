#!/bin/sh
# make layout: draw the leaves (build/layout/<leaf>.gds), then match and extract each drawn one
# (build/extracted/). Arguments pick leaves (default: all); -n draws only.
set -e
cd "$(dirname "$0")/.."
extract=1
if [ "$1" = "-n" ]; then extract=0; shift; fi
mkdir -p build/layout
DH_LEAVES="$*" magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    layout/core.tcl > build/layout/magic.log 2>&1 < /dev/null || { tail -20 build/layout/magic.log; exit 1; }
grep '^dh:' build/layout/magic.log
if grep -q 'rror' build/layout/magic.log; then grep 'rror' build/layout/magic.log; exit 1; fi
LEAVES=$(sed -n "s/^dh: wrote \(.*\)\.gds$/\1/p" build/layout/magic.log)
[ -z "$LEAVES" ] || [ $extract = 0 ] || signoff extract signoff/donner_hold.toml $LEAVES
