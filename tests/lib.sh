# Shell test helpers

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
passed=0
failed=0

# Start an empty work folder for one suite
work_folder() {
    work=$root/build/work/$1
    rm -rf "$work"
    mkdir -p "$work"
}

# Run one named test command and count it
check() {
    local name=$1
    shift
    if "$@"; then
        echo "++++ $name PASSED"
        passed=$((passed + 1))
    else
        echo "==== $name FAILED"
        failed=$((failed + 1))
    fi
}

# The value printed as "NAME = value" in the output $1
figure_of() {
    sed -n "s/^$2 = //p" <<< "$1"
}

# Whether two figures agree within 0.01
near_hundredth() {
    awk -v a="$1" -v b="$2" 'BEGIN { d = a - b; exit !(a != "" && d < 0.01 && d > -0.01) }'
}

# Print the closing count and fail when a test failed
finish() {
    echo "$passed passed, $failed failed"
    [ "$failed" -eq 0 ]
}
