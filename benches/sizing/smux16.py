#!/usr/bin/env python3
"""Sizing runs of abwide_smux16_x1 and abwide_lkref on their schematics."""

import argparse
import importlib.util
import itertools
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCH = Path(__file__).resolve().parent
_spec = importlib.util.spec_from_file_location("keeper", BENCH / "keeper.py")
keeper = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(keeper)
BenchError = keeper.BenchError

SMUX = "abwide_smux16_x1"
LKREF = "abwide_lkref"
INV = "abwide_inv_x1"
WORKERS = 2

STUDY = [("tt", 110, 1.2), ("tt", -40, 1.2), ("ss", 110, 1.2), ("ss", -40, 1.2)]
SIGNOFF = [("tt", 25, 1.2), ("ss", 125, 1.08)]
HOT = [("tt", 125, 1.2), ("ss", 125, 1.08)]

# limits
DELAY_MAX = 800e-12
REST_MAX = 0.050
RATIO_MIN = 2.0
RATIO_SPREAD = 0.30
STOPPED = 1e-6

DELAY_KEYS = ["vdd", "ck_y_low", "ck_y_high", "d_y", "a1_peak", "vbk"]
REST_KEYS = ["vdd", "a1_max", "a2_max", "dyn_min", "y_max", "m1_off", "mkd_on"]
MIRROR_KEYS = ["vdd", "vbk", "half_off", "keeper", "capacitor"]
CAPACITOR_MIN = 100e-15


def write_corner(folder, corner, temp, vdd):
    # the lkref capacitor is a thick-oxide device, so both MOS libraries are read
    (folder / "corner.inc").write_text(
        f"* {corner}, {temp} C, {vdd} V\n"
        f".lib cornerMOSlv.lib mos_{corner}\n"
        f".lib cornerMOShv.lib mos_{corner}\n"
        f".temp {temp}\n"
        f".param vdd={vdd}\n")


def prepare(name, condition, sizes=None):
    folder = keeper.fresh_folder(name)
    write_corner(folder, *condition)
    for cell in (SMUX, LKREF, INV):
        keeper.convert(cell, folder)
    if sizes:
        resize(folder / f"{SMUX}.cdl", sizes)
    return folder


def resize(path, sizes):
    """Change the widths of the devices whose names match, in a run folder's copy."""
    lines, changed = [], set()
    for line in path.read_text().splitlines():
        fields = line.split()
        for pattern, width in sizes.items():
            if fields and re.fullmatch(pattern, fields[0][1:], re.I):
                line = re.sub(r"\bw=\S+", f"w={width:g}u", line)
                changed.add(pattern)
        lines.append(line)
    missing = set(sizes) - changed
    if missing:
        raise BenchError(f"no device matches {' '.join(sorted(missing))}")
    path.write_text("\n".join(lines) + "\n")


def pins(selected=None, data=None, default="vss"):
    selects = [selected.get(i, default) if selected else default for i in range(16)]
    datas = [data.get(i, default) if data else default for i in range(16)]
    return " ".join(selects + datas)


COMMON = """.include corner.inc
.include abwide_smux16_x1.cdl
.include abwide_lkref.cdl
.include abwide_inv_x1.cdl
.csparam vsupply={vdd}
.options seed=1
* with the default gmin the mirror run's second operating point fails to converge at ss, -40 C
* and source stepping ends at a wrong VBK of about 1 mV
.options gmin=1e-18 abstol=1e-18
vdd vdd 0 {vdd}
vss vss 0 0
xref vbk vdd vss abwide_lkref
"""


def delay_deck():
    # CK rises at 1 ns and stays high for 3 ns, so a late Y is measured, not lost to precharge
    return "\n".join([
        "* abwide_smux16_x1 CK to Y and data to Y, one branch on",
        COMMON,
        "vck ck 0 pulse(0 {vdd} 0.975n 50p 50p 2.95n 8n)",
        "vd0 dlate 0 pwl(0 0 1.275n 0 1.325n {vdd})",
        f"xlow ylow ck vbk {pins({0: 'vdd'}, {0: 'vdd'})} vdd vss {SMUX}",
        f"xhigh yhigh ck vbk {pins({15: 'vdd'}, {15: 'vdd'})} vdd vss {SMUX}",
        f"xdata ydata ck vbk {pins({0: 'vdd'}, {0: 'dlate'})} vdd vss {SMUX}",
        *[f"c{y} {y} 0 5f\nxl{y} z{y} {y} vdd vss {INV}" for y in ("ylow", "yhigh", "ydata")],
        ".tran 2p 4n",
        ".control",
        "set num_threads=1",
        "run",
        "let half = vsupply/2",
        "meas tran ck_y_low trig v(ck) val=$&half rise=1 targ v(ylow) val=$&half rise=1",
        "meas tran ck_y_high trig v(ck) val=$&half rise=1 targ v(yhigh) val=$&half rise=1",
        "meas tran d_y trig v(dlate) val=$&half rise=1 targ v(ydata) val=$&half rise=1",
        "meas tran a1_peak max v(xlow.a1) from=1n to=2n",
        "meas tran vbk find v(vbk) at=0.9n",
        'echo "RESULT vdd=$&vsupply"',
        *[f'echo "RESULT {key}=$&{key}"' for key in DELAY_KEYS[1:]],
        ".endc",
        ".end",
    ]) + "\n"


def rest_deck(devices):
    # copies of M1 and MKD at the rest bias: M1 gate at the highest A level
    # seen while the clock was stopped, MKD holding DYN 0.1 V below VDD
    _, _, m1_width, m1_length = devices["1"]
    _, _, mkd_width, mkd_length = devices["kd"]
    return "\n".join([
        "* abwide_smux16_x1 with the clock stopped high, every input low",
        COMMON,
        "vck ck 0 pwl(0 0 0.975n 0 1.025n {vdd})",
        f"xdut y ck vbk {pins()} vdd vss {SMUX}",
        "cy y 0 5f",
        f"xl z y vdd vss {INV}",
        "vgate gm 0 0",
        "vdyn dm 0 {vdd-0.1}",
        f"xm1 dm gm vss vss sg13_lv_nmos w={2 * m1_width:.3f}u l={m1_length:.3f}u ng=1",
        f"xmkd dm vss vdd vdd sg13_lv_pmos w={mkd_width:.3f}u l={mkd_length:.3f}u ng=1",
        f".tran 1n {1e9 * STOPPED + 1:.0f}n",
        ".control",
        "set num_threads=1",
        "run",
        "meas tran a1_max max v(xdut.a1) from=1.1n",
        "meas tran a2_max max v(xdut.a2) from=1.1n",
        "meas tran dyn_min min v(xdut.dyn) from=1.1n",
        "meas tran y_max max v(y) from=1.1n",
        'echo "RESULT vdd=$&vsupply"',
        *[f'echo "RESULT {key}=$&{key}"' for key in REST_KEYS[1:5]],
        "let gate_level = max(a1_max, a2_max)",
        "set gate_text = \"$&gate_level\"",
        "alter vgate dc = $gate_text",
        "op",
        "let m1_off = abs(@n.xm1.nsg13_lv_nmos[ids])",
        "let mkd_on = abs(@n.xmkd.nsg13_lv_pmos[ids])",
        *[f'echo "RESULT {key}=$&{key}"' for key in REST_KEYS[5:]],
        ".endc",
        ".end",
    ]) + "\n"


def mirror_deck(capacitor):
    # A1 forced to the VBK level, so that MK1 and MNR see the same bias; the half network's
    # off current is the channel current of its select devices, without the junction and
    # gate leakage at T1, which never reaches A1
    return "\n".join([
        "* abwide_lkref mirror against one half network of abwide_smux16_x1",
        COMMON,
        "vck ck 0 {vdd}",
        f"xdut y ck vbk {pins()} vdd vss {SMUX}",
        "vforce xdut.a1 0 0",
        "* a copy of MC, gate at the VBK level, for its small-signal capacitance",
        "vcap gcap 0 dc 0 ac 1",
        f"xcap vdd gcap vdd vdd sg13_hv_pmos w={capacitor[2]:.3f}u l={capacitor[3]:.3f}u ng=1",
        ".control",
        "set num_threads=1",
        "op",
        "let level = v(vbk)",
        "set level_text = \"$&level\"",
        "alter vforce dc = $level_text",
        "alter vcap dc = $level_text",
        "op",
        "let vbk = v(vbk)",
        "let half_off = " + " + ".join(f"@n.xdut.xs{i}.nsg13_lv_nmos[ids]" for i in range(8)),
        "let keeper = @n.xdut.xk1a.nsg13_lv_nmos[ids] + @n.xdut.xk1b.nsg13_lv_nmos[ids]",
        'echo "RESULT vdd=$&vsupply"',
        *[f'echo "RESULT {key}=$&{key}"' for key in MIRROR_KEYS[1:4]],
        "ac lin 1 1meg 1meg",
        "let capacitor = abs(imag(i(vcap))) / (2 * pi * 1e6)",
        'echo "RESULT capacitor=$&capacitor"',
        ".endc",
        ".end",
    ]) + "\n"


def run(kind, condition, sizes=None, suffix=""):
    name = f"smux16_{kind}_" + keeper.condition_name(*condition) + suffix
    folder = prepare(name, condition, sizes)
    if kind == "delay":
        deck, keys = delay_deck(), DELAY_KEYS
    elif kind == "rest":
        _, _, devices = keeper.read_subckt(SMUX)
        deck, keys = rest_deck(devices), REST_KEYS
    else:
        _, _, devices = keeper.read_subckt(LKREF)
        if devices["c"][0] != "sg13_hv_pmos":
            raise BenchError(f"MC of {LKREF} is {devices['c'][0]}, not the thick-oxide sg13_hv_pmos")
        deck, keys = mirror_deck(devices["c"]), MIRROR_KEYS
    (folder / f"{kind}.sp").write_text(deck)
    results, _ = keeper.run_ngspice(folder, f"{kind}.sp", keys)
    results.update(name=name, condition=condition)
    return results


def width_ratio():
    _, _, smux = keeper.read_subckt(SMUX)
    _, _, lkref = keeper.read_subckt(LKREF)
    keepers = [device for name, device in smux.items() if name.startswith("k1")]
    if not keepers or any(device[3] != lkref["nr"][3] for device in keepers):
        raise BenchError("MK1 is missing or differs from MNR in length")
    return sum(device[2] for device in keepers) / lkref["nr"][2]


def delay_problems(result):
    problems = []
    for key in ("ck_y_low", "ck_y_high"):
        if result[key] > DELAY_MAX:
            problems.append(f"{key} {result[key] * 1e12:.0f} ps")
    return problems


def rest_problems(result):
    problems = []
    for key in ("a1_max", "a2_max"):
        if result[key] > REST_MAX:
            problems.append(f"{key} {1e3 * result[key]:.1f} mV")
    if result["mkd_on"] <= result["m1_off"]:
        problems.append("MKD does not exceed the off current of M1 and M2")
    if result["y_max"] > 0.1 * result["vdd"]:
        problems.append(f"Y rose to {result['y_max']:.3f} V")
    return problems


def mirror_problems(result, ratio):
    problems = []
    if ratio < RATIO_MIN:
        problems.append(f"width ratio {ratio:.2f} below {RATIO_MIN}")
    if result["capacitor"] < CAPACITOR_MIN:
        problems.append(f"MC at {result['capacitor'] * 1e15:.1f} fF")
    measured = result["keeper"] / result["half_off"]
    if abs(measured / ratio - 1) > RATIO_SPREAD:
        problems.append(f"keeper at {measured:.2f} times the half-network current")
    return problems


def label(condition):
    corner, temp, vdd = condition
    return f"{corner}, {vdd:.2f} V, {temp} C"


def report(delays, rests, mirrors, ratio):
    misses = 0
    print(f"{'condition':20} {'CK-Y A1 (ps)':>13} {'CK-Y A2 (ps)':>13} {'D-Y (ps)':>9} {'A1 peak (V)':>11} {'VBK (mV)':>9}")
    for result in delays:
        problems = delay_problems(result)
        misses += bool(problems)
        print(f"{label(result['condition']):20} {result['ck_y_low'] * 1e12:13.1f} {result['ck_y_high'] * 1e12:13.1f} "
              f"{result['d_y'] * 1e12:9.1f} {result['a1_peak']:11.3f} {1e3 * result['vbk']:9.1f}"
              + (f"  miss: {', '.join(problems)}" if problems else ""))
    print()
    print(f"{'condition':20} {'A1 max (mV)':>11} {'A2 max (mV)':>11} {'DYN min (V)':>11} {'M1+M2 off (nA)':>14} {'MKD (nA)':>9}")
    for result in rests:
        problems = rest_problems(result)
        misses += bool(problems)
        print(f"{label(result['condition']):20} {1e3 * result['a1_max']:11.2f} {1e3 * result['a2_max']:11.2f} "
              f"{result['dyn_min']:11.3f} {1e9 * result['m1_off']:14.3f} {1e9 * result['mkd_on']:9.1f}"
              + (f"  miss: {', '.join(problems)}" if problems else ""))
    print()
    print(f"MK1 to MNR width ratio {ratio:.2f}")
    print(f"{'condition':20} {'VBK (mV)':>9} {'half off (pA)':>13} {'MK1 (pA)':>9} {'ratio':>6} {'MC (fF)':>8}")
    for result in mirrors:
        problems = mirror_problems(result, ratio)
        misses += bool(problems)
        print(f"{label(result['condition']):20} {1e3 * result['vbk']:9.1f} {1e12 * result['half_off']:13.2f} "
              f"{1e12 * result['keeper']:9.2f} {result['keeper'] / result['half_off']:6.2f} {1e15 * result['capacitor']:8.1f}"
              + (f"  miss: {', '.join(problems)}" if problems else ""))
    return misses


# branch and M1 widths tried against the CK to Y delay, in um; the branch devices of the
# replica are not resized, because they do not bear on the delay
SWEEP_BRANCH = (0.6, 1.0, 1.6)
SWEEP_PULL = (2.0, 4.0)
SWEEP_CONDITIONS = [("ss", -40, 1.2), ("ss", 125, 1.08)]


def sweep():
    jobs = []
    for branch, pull in itertools.product(SWEEP_BRANCH, SWEEP_PULL):
        sizes = {r"[DS]\d+": branch, r"[12]": pull}
        for condition in SWEEP_CONDITIONS:
            jobs.append((condition, sizes, f"_b{keeper.tag(branch)}_m{keeper.tag(pull)}"))
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run("delay", *job), jobs))
    print(f"{'branch (um)':>11} {'M1 (um)':>8} " + " ".join(f"{label(c):>20}" for c in SWEEP_CONDITIONS))
    for index, (branch, pull) in enumerate(itertools.product(SWEEP_BRANCH, SWEEP_PULL)):
        row = results[index * len(SWEEP_CONDITIONS):(index + 1) * len(SWEEP_CONDITIONS)]
        print(f"{branch:11.2f} {pull:8.2f} " + " ".join(f"{r['ck_y_low'] * 1e12:17.1f} ps" for r in row))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", action="store_true", help="CK to Y against branch and M1 width")
    args = parser.parse_args(argv)
    if args.sweep:
        try:
            return sweep()
        except BenchError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
    conditions = STUDY + SIGNOFF
    jobs = [("delay", c) for c in conditions] + [("rest", c) for c in HOT] + [("mirror", c) for c in conditions]
    try:
        ratio = width_ratio()
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda job: run(*job), jobs))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    delays = results[:len(conditions)]
    rests = results[len(conditions):len(conditions) + len(HOT)]
    mirrors = results[len(conditions) + len(HOT):]
    misses = report(delays, rests, mirrors, ratio)
    print(f"\n{misses} condition(s) miss a sizing limit" if misses else "\nevery sizing limit is met")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
