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
magic -dnull -noconsole -rcfile "$kit/libs.tech/magic/ihp-sg13g2.magicrc" \
    "$root/tests/test_layout.tcl" < /dev/null > layout.log 2>&1 || true
grep -E "^(\+\+\+\+|====)" layout.log || true
last=$(grep -E "^[0-9]+ passed, [0-9]+ failed$" layout.log | tail -n 1 || true)
if [ -z "$last" ]; then
    echo "unit: the layout tests ended without their closing count"
    grep -iE "error|can't|invalid" layout.log | head -n 20 || true
    last="0 passed, 1 failed"
fi
echo "$last"
read -r passed _ failed _ <<< "${last//,/}"

# The bench tests read the netlists and decks, which take seconds to build
make -s -C "$root" netlists decks
for suite in test_build.sh test_benches.sh test_rings.sh test_post.sh test_checks.sh test_control.sh test_divider.sh test_wiring.sh test_analysis.sh test_study.sh; do
    bash "$root/tests/$suite" > "$suite.log" 2>&1 || true
    cat "$suite.log"
    line=$(grep -E "^[0-9]+ passed, [0-9]+ failed$" "$suite.log" | tail -n 1 || true)
    [ -n "$line" ] || line="0 passed, 1 failed"
    read -r suite_passed _ suite_failed _ <<< "${line//,/}"
    passed=$((passed + suite_passed))
    failed=$((failed + suite_failed))
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
