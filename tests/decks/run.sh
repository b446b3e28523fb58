#!/usr/bin/env bash
# ==============================================================================
# run.sh  known-answer decks of the bench measurement scripts
# ==============================================================================

set -u -o pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
here=$root/tests/cases/decks
build=$root/build/test-decks
mkdir -p "$build"

passed=0
failed=0
misses=()

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

if ! command -v ngspice > /dev/null; then
    echo "ngspice is not on the path"
    echo "decks: 0 passed, 1 failed"
    exit 1
fi

# ------------------------------------------------------------------------------
# Check of one deck
# ------------------------------------------------------------------------------

# Prints the reasons a finished run is wrong, nothing when it is right. Each
# name in an expect line must be printed as often as it is expected, in the
# same order, within the tolerance.
judge() {
    local deck=$1 log=$2 status=$3
    if grep -q '^\* expect  *failure *$' "$deck"; then
        if [[ $status == 1 ]] && grep -q '^Error' "$log"; then
            return
        fi
        echo "expected a failure with an error line and exit code 1, got exit code $status"
        return
    fi
    if [[ $status != 0 ]]; then
        echo "exit code $status"
    fi
    grep '^Error' "$log" | head -3
    awk '
        FNR == NR {
            if ($0 !~ /^\* expect /) next
            if (NF != 5 || $4 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ || $5 !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/) {
                print "unparsed expect line: " $0
                bad = 1
                next
            }
            count[$3]++
            order[++lines] = $3
            value[$3, count[$3]] = $4
            tolerance[$3, count[$3]] = $5
            next
        }
        match($0, /^[ \t]*[A-Za-z_][A-Za-z0-9_]*[ \t]*=/) {
            name = $0
            sub(/^[ \t]*/, "", name)
            sub(/[ \t]*=.*/, "", name)
            if (!(name in count)) next
            rest = $0
            sub(/^[^=]*=[ \t]*/, "", rest)
            split(rest, word, /[ \t]+/)
            printed[name, ++seen[name]] = word[1]
        }
        END {
            if (lines == 0 && !bad) print "no expect line"
            for (line = 1; line <= lines; line++) {
                name = order[line]
                if (done[name]++) continue
                if (seen[name] + 0 != count[name]) {
                    print name ": printed " seen[name] + 0 " times, expected " count[name]
                    continue
                }
                for (n = 1; n <= count[name]; n++) {
                    got = printed[name, n]
                    if (got !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) {
                        print name " #" n ": " got " is not a number"
                    } else if (got - value[name, n] > tolerance[name, n] || value[name, n] - got > tolerance[name, n]) {
                        print name " #" n ": " got ", expected " value[name, n] " +- " tolerance[name, n]
                    }
                }
            }
        }' "$deck" "$log"
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

cd "$here"
decks=(*.sp)
if [[ ! -e ${decks[0]} ]]; then
    echo "no deck in $here"
    echo "decks: 0 passed, 1 failed"
    exit 1
fi

# ngspice reads .spiceinit from the folder it starts in, and takes $ROOT from
# the environment, as signoff writes it into the benches.
for deck in "${decks[@]}"; do
    name=${deck%.sp}
    log=$build/$name.log
    ROOT=$root timeout 120 ngspice -b "$deck" > "$log" 2>&1
    status=$?
    faults=$(judge "$deck" "$log" "$status")
    miss=$(sed -n 's/^\* miss  *//p' "$deck" | head -1)

    if [[ -z $faults ]]; then
        echo "pass  $name"
        passed=$((passed + 1))
    elif [[ -n $miss ]]; then
        echo "miss  $name  ($miss)"
        echo "$faults" | sed 's/^/      /'
        misses+=("$name")
    else
        echo "FAIL  $name  (log $log)"
        echo "$faults" | sed 's/^/      /'
        failed=$((failed + 1))
    fi
done

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

if (( ${#misses[@]} )); then
    echo "known misses, not counted: ${misses[*]}"
fi
echo "decks: $passed passed, $failed failed"
(( failed == 0 ))
