#!/usr/bin/env bash
# ==============================================================================
# run.sh  compile and run the sequencer's Icarus tests
# ==============================================================================

set -u -o pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
tests=(sequencer_tb sequencer_reset_tb sequencer_clock_stop_tb)
cd "$root"

# ------------------------------------------------------------------------------
# Design under test
# ------------------------------------------------------------------------------

# --gates runs the same tests on the synthesised netlist with the kit's cell
# models. Icarus rejects the models' specify blocks, and the models take their
# inputs through delayed_* nets that only those blocks drive, so a copy drops
# the blocks and ties each delayed_* net to its pin.
if [[ ${1:-} == --gates ]]; then
    build=$root/build/sequencer/gates
    kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    netlist=build/sequencer/sequencer_synth.v
    mkdir -p "$build"
    for file in "$netlist" "$kit/sg13g2_stdcell.v" "$kit/sg13g2_udp.v"; do
        [[ -f $file ]] || { echo "$file is missing"; echo "logic gates: 0 passed, ${#tests[@]} failed"; exit 1; }
    done
    perl -0pe 's/^\s*specify\b.*?^\s*endspecify\b[^\n]*\n//gms;
               s/(wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;)/$1 . join("", map { my $pin = substr($_, 8); "\n\tassign $_ = $pin;" } split(\/\s*,\s*\/, $2))/ge' \
        "$kit/sg13g2_stdcell.v" > "$build/sg13g2_stdcell_functional.v"
    design=("$netlist" "$build/sg13g2_stdcell_functional.v" "$kit/sg13g2_udp.v")
    label="logic gates"
else
    build=$root/build/sequencer/logic
    design=(rtl/sequencer.sv)
    label="logic"
fi
mkdir -p "$build"

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

failures=0
unknown_outputs=0
failed_tests=0

for test in "${tests[@]}"; do
    log=$build/$test.log

    # A test that does not compile, crashes or prints no summary counts as failed.
    if ! iverilog -g2012 -Wall -Wno-timescale -Irtl -Itests/logic -o "$build/$test.vvp" \
           "tests/logic/$test.sv" "${design[@]}" > "$build/$test.compile.log" 2>&1; then
        cat "$build/$test.compile.log"
        echo "$test: does not compile"
        failures=$((failures + 1))
        failed_tests=$((failed_tests + 1))
        continue
    fi
    timeout 300 vvp -n "$build/$test.vvp" > "$log" 2>&1
    status=$?
    cat "$log"

    summary=$(grep -E "^$test: [0-9]+ passed, [0-9]+ failed$" "$log" | tail -1)
    unknown=$(grep -E "^unknown_outputs = [0-9]+$" "$log" | tail -1 | awk '{print $3}')
    if [[ -z $summary || -z $unknown ]]; then
        echo "$test: no summary (exit $status)"
        failures=$((failures + 1))
        failed_tests=$((failed_tests + 1))
        continue
    fi
    failed=$(awk '{print $4}' <<< "$summary")
    failures=$((failures + failed))
    unknown_outputs=$((unknown_outputs + unknown))
    if [[ $status -ne 0 || $failed -ne 0 ]]; then
        failed_tests=$((failed_tests + 1))
        [[ $failed -eq 0 ]] && failures=$((failures + 1))
    fi
done

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
echo "$label: $(( ${#tests[@]} - failed_tests )) passed, $failed_tests failed"
[[ $failed_tests -eq 0 ]]
