#!/bin/sh
# make layout: draw the leaves (build/layout/), then match and extract each drawn one (build/extracted/).
set -e
cd "$(dirname "$0")/.."
mkdir -p build/layout
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" layout/core.tcl \
    > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
grep '^dh:' build/layout/magic.log
if grep -q 'Error' build/layout/magic.log; then grep 'Error' build/layout/magic.log; exit 1; fi
LEAVES=$(sed -n 's/^dh: wrote \.\/\(.*\)\.gds$/\1/p' build/layout/magic.log)
[ -z "$LEAVES" ] || signoff extract signoff/donner_hold.toml $LEAVES
