# ==============================================================================
# core_netlist_test.py  known answers of tools/core_netlist.py
# ==============================================================================

import os
import re
import subprocess
import sys
import tempfile

from checks import check, finish

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL  = os.path.join(ROOT, "tools", "core_netlist.py")
CASE  = os.path.join(ROOT, "tests", "cases", "core_netlist")
BUILT = os.path.join(ROOT, "build", "layout", "rf_core_rc.spice")
MAGIC = os.path.join(ROOT, "build", "layout", "rf_core_extraction", "magic_c.spice")


def run(schematic, rc, c, out):
    return subprocess.run([sys.executable, TOOL, schematic, rc, c, out], capture_output=True, text=True)


def read(path):
    """Wire resistors, capacitors and device lines of a written netlist."""
    wires, caps, devices = {}, {}, {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith(("*", ".")):
                continue
            if words[0].startswith("Rw"):
                wires[tuple(sorted(words[1:3]))] = float(words[3])
            elif words[0].startswith("Cw"):
                caps[tuple(sorted(words[1:3]))] = float(words[3])
            else:
                devices[words[0]] = words[1:]
    return wires, caps, devices


def near(a, b, tolerance):
    return abs(a - b) <= tolerance * abs(b)


# ------------------------------------------------------------------------------
# Known answers of the planted case
# ------------------------------------------------------------------------------

# Hand-reduced: two units of bit 0 at 2 ohm behind a 1 ohm port leg give 1 ohm
# with the current split equally, and two fingers at 1 ohm give 0.5 ohm.
case_wires = {
    ("RIN_P", "RIN_P_hub"):          1.0,
    ("RIN_P_DP0", "RIN_P_hub"):      1.0,
    ("RIN_P_DP1", "RIN_P_hub"):      3.0,
    ("DP0", "DP0_MRP0"):             4.75,
    ("DP1", "DP1_MRP1"):             6.0,
    ("M_P", "M_P_MRP0"):             0.5,
    ("M_P", "M_P_MRP1"):             2.5,
    ("M_P", "M_P_MXPA0"):            0.25,
    ("VG_IP_A", "VG_IP_A_MXPA0"):    0.75,
}
# The floating piece (5 fF) is left out; each net's capacitance lands on the
# node named after it.
case_caps = {
    ("RIN_P", "VSS"):        10e-15,
    ("DP0", "VSS"):          8e-15,
    ("DP1", "VSS"):          1e-15,
    ("LOA0", "M_P"):         2e-15,
    ("VG_IP_A", "VSS"):      3e-15,
}

schematic = os.path.join(CASE, "schematic.spice")
magic_rc  = os.path.join(CASE, "magic_rc.spice")
magic_c   = os.path.join(CASE, "magic_c.spice")

with tempfile.TemporaryDirectory() as folder:
    out = os.path.join(folder, "case.spice")
    result = run(schematic, magic_rc, magic_c, out)
    check("case reduced", result.returncode == 0, result.stderr.strip())
    if result.returncode == 0:
        wires, caps, devices = read(out)
        check("case wire count", len(wires) == len(case_wires), str(sorted(wires)))
        for pair, ohm in case_wires.items():
            check(f"case wire {pair[0]} {pair[1]}", pair in wires and near(wires[pair], ohm, 0.005),
                  str(wires.get(pair)))
        for pair, farad in case_caps.items():
            check(f"case capacitance {pair[0]} {pair[1]}", pair in caps and near(caps[pair], farad, 0.005),
                  str(caps.get(pair)))
        check("case capacitance total", near(sum(caps.values()), 24e-15, 0.005), str(sum(caps.values())))
        check("case fingers joined", devices.get("XMRP0") ==
              "DP0_MRP0 RB0 M_P_MRP0 VSS sg13_lv_nmos w=14u l=0.13u ng=2 m=1".split(),
              str(devices.get("XMRP0")))
        check("case units kept", sum(d[3] == "rppd" for d in devices.values() if len(d) > 3) == 3)
        check("case dummy dropped", len(devices) == 6, str(sorted(devices)))

    # Missing, garbled and short inputs must fail.
    result = run(schematic, magic_rc, os.path.join(folder, "none.spice"), out)
    check("missing input fails", result.returncode != 0)

    garbled = os.path.join(folder, "garbled.spice")
    with open(magic_rc) as source, open(garbled, "w") as target:
        target.write(source.read().replace("R6 a_1.n0 a_1.n1 4.0", "R6 a_1.n0 a_1.n1 four"))
    check("garbled value fails", run(schematic, garbled, magic_c, out).returncode != 0)

    with open(magic_rc) as source, open(garbled, "w") as target:
        target.write("".join(line for line in source if not line.startswith("X4 ")))
    check("missing finger fails", run(schematic, garbled, magic_c, out).returncode != 0)

    with open(magic_rc) as source, open(garbled, "w") as target:
        target.write("".join(line for line in source if not line.startswith("R9 ")))
    check("broken net fails", run(schematic, garbled, magic_c, out).returncode != 0)

# ------------------------------------------------------------------------------
# The built netlist of the drawn core
# ------------------------------------------------------------------------------

# Legs of the build of layout/rf_core.tcl, to 15 %: a lost, doubled or
# halved branch falls outside.
built_wires = {
    ("RIN_P", "RIN_P_hub"):          0.266,
    ("RIN_P_DP5", "RIN_P_hub"):      0.348,
    ("DP5", "DP5_MRP5"):             1.60,
    ("DP0", "DP0_MRP0"):             17.4,
    ("M_P", "M_P_MRP5"):             0.428,
    ("M_P", "M_P_MXPA2"):            0.772,
    ("VG_IN_A", "VG_IN_A_hub"):      0.094,
    ("VG_IN_A_MXPA2", "VG_IN_A_hub"): 0.660,
}

if not os.path.isfile(BUILT) or not os.path.isfile(MAGIC):
    check("built netlist present", False, "run make layout")
else:
    wires, caps, devices = read(BUILT)
    check("built wire count", len(wires) == 78, str(len(wires)))
    for pair, ohm in built_wires.items():
        check(f"built wire {pair[0]} {pair[1]}", pair in wires and near(wires[pair], ohm, 0.15),
              str(wires.get(pair)))
    check("built units", sum("rppd" in d for d in devices.values()) == 126)
    check("built switches", sum("sg13_lv_nmos" in d for d in devices.values()) == 28)
    magic_total = 0.0
    with open(MAGIC) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].startswith("C"):
                number = re.fullmatch(r"([0-9.eE+-]+)([fp]?)", words[3])
                if not number:
                    check("Magic's capacitance read", False, line.strip())
                    break
                magic_total += float(number.group(1)) * {"f": 1e-15, "p": 1e-12, "": 1.0}[number.group(2)]
    check("built capacitance over half of Magic's", sum(caps.values()) >= 0.5 * magic_total > 0,
          f"{sum(caps.values()):.3g} of {magic_total:.3g} F")

finish("core_netlist")
