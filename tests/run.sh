#!/usr/bin/env bash
# Run the unit tests
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
work=$root/build/work/unit
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Magic exits with status 0 after a script error, so the closing line is checked too
echo "unit: layout generators"
status=0
magic -dnull -noconsole -rcfile "$kit/libs.tech/magic/ihp-sg13g2.magicrc" \
    "$root/tests/test_layout.tcl" < /dev/null 2>&1 | tee layout.log | grep -E "^(\+\+\+\+|====)" || true
last=$(grep -E "^[0-9]+ passed, [0-9]+ failed$" layout.log | tail -n 1 || true)
if [ -z "$last" ]; then
    echo "unit: the layout tests ended without their closing count"
    grep -iE "error|can't|invalid" layout.log | head -n 20 || true
    status=1
elif [[ "$last" != *", 0 failed" ]]; then
    status=1
fi
echo "$last"
exit $status
