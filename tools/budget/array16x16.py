"""Stand-in 16x16 za8t array for the tile benches' simulation budget."""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from conserve.spec import SpecError, corner as parse_corner, load as load_spec  # noqa: E402

ROWS = COLS = 16
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
ITF = PDK / "libs.tech/parasitics/itf/sg13g2_typ.itf"
WIRECAP_TCL = Path(__file__).resolve().parent / "wirecap.tcl"

# Pitch and metal plan of the drawn za8t (layout at commit 3bcf2a3). The spacings are
# typical values read off that layout, not an extraction of the array.
PITCH_X_UM = 3.22      # along a row: one wordline segment
PITCH_Y_UM = 3.405     # along a column: one bitline segment
BITLINE = {"layer": "Metal2", "magic": "metal2", "width": 0.2, "space": 0.5}
WORDLINE = {"layer": "Metal3", "magic": "metal3", "width": 0.2, "space": 0.3}

# Column devices, um (stand-in sizes)
PULLUP_W, EQ_W, WRITE_W, L_DEV = 1.0, 0.5, 1.0, 0.13

# timing, ns and ps
READ_STOP_NS = 3.5
READ_AFTER_PS = (100, 200, 500, 1000, 2500)   # after RWL starts to rise
T_START_NS = 0.3       # pull-ups let go


class StandinError(SpecError):
    """An input of the stand-in that can't be used; one line."""


def itf_rpsq(text: str, layer: str) -> float:
    """Sheet resistance (ohm/sq) of a CONDUCTOR in the kit's ITF text."""
    match = re.search(rf"^\s*CONDUCTOR\s+{re.escape(layer)}\s*\{{([^}}]*)\}}", text, re.M)
    if not match:
        raise StandinError(f"no CONDUCTOR {layer} in the ITF file")
    value = re.search(r"\bRPSQ\s*=\s*([0-9.eE+-]+)", match[1])
    try:
        rpsq = float(value[1]) if value else None
    except ValueError:
        rpsq = None
    if rpsq is None or not rpsq > 0:
        raise StandinError(f"no usable RPSQ for {layer} in the ITF file")
    return rpsq


_UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


def victim_cap(spice: str, length_um: float) -> dict:
    """Capacitance per micron (fF/um) of wire b between wires a and c, from Magic's ext2spice output."""
    ground = couple = 0.0
    found = 0
    for line in spice.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise StandinError(f"unparsed capacitor line in the extraction: {line.strip()!r}")
        match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?\d+)?)([afpn])?", fields[3])
        if not match:
            raise StandinError(f"unparsed capacitor value in the extraction: {line.strip()!r}")
        value = float(match[1]) * _UNITS[match[2]] if match[2] else float(match[1]) * 1e15
        ends = {fields[1].lower(), fields[2].lower()}
        if "b" not in ends:
            continue
        found += 1
        if ends & {"a", "c"}:
            couple += value
        else:
            ground += value
    if not found or couple <= 0:
        raise StandinError("the extraction gave no capacitance between the victim wire and its neighbours")
    return {"ground": ground / length_um, "couple": couple / length_um, "total": (ground + couple) / length_um}


def magic_wirecap(wire: dict, length_um: float = 100.0) -> dict:
    """fF/um of the middle of three wires, extracted by Magic with the kit's rules."""
    if not shutil.which("magic"):
        raise StandinError("magic is not on PATH: the wire capacitance can't be extracted")
    with tempfile.TemporaryDirectory(prefix="wirecap.") as folder:
        env = dict(os.environ, LAYER=wire["magic"], WIDTH=str(wire["width"]), SPACE=str(wire["space"]),
                   LEN=str(length_um), PDK_ROOT=str(PDK.parent))
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", "/dev/null", str(WIRECAP_TCL)],
                              cwd=folder, env=env, capture_output=True, text=True, timeout=300)
        out = Path(folder) / "wires.spice"
        if done.returncode or not out.exists():
            raise StandinError(f"magic wire extraction failed for {wire['layer']} (exit {done.returncode})")
        return victim_cap(out.read_text(), length_um)


def segment(wire: dict, length_um: float, rpsq: float, cap: dict) -> tuple:
    """(R in ohm, C in fF) of one cell's length of wire."""
    return rpsq * length_um / wire["width"], cap["total"] * length_um


def pwl(points: list) -> str:
    return "pwl(" + " ".join(f"{t:.4g}n {v}" for t, v in points) + ")"


def _line_nodes(prefix: str, index: int, count: int, rc: bool, driver: str) -> list:
    """The tap nodes of one wire; without rc every tap is the driver node."""
    return [f"{prefix}{index}_{k}" if rc else driver for k in range(count)]


def deck(bench: str, corner_name: str, step_ps: float, rc: bool, seed: int | None, cell_netlist: Path,
         write: dict, r_bl: float = 0.0, c_bl: float = 0.0, r_wl: float = 0.0, c_wl: float = 0.0,
         values: str = "", solver: str = "sparse", marks: bool = False) -> str:
    """The whole ngspice deck text for one run."""
    if bench not in ("read", "write"):
        raise StandinError(f"unknown bench {bench!r}: read or write")
    if not step_ps > 0:
        raise StandinError(f"the step must be above zero, found {step_ps}")
    if seed is not None and seed <= 0:
        raise StandinError(f"a mismatch seed must be a positive integer, found {seed}")
    if solver not in ("sparse", "klu"):
        raise StandinError(f"unknown solver {solver!r}: sparse (ngspice's default here) or klu")
    corner = parse_corner(corner_name)
    edge = write["edge_ps"] / 1000.0
    lines = [f"* stand-in 16x16 za8t array, {bench}, {corner.name}, step {step_ps:g} ps, "
             f"{'RC on bitlines and wordlines' if rc else 'no wire RC'}, seed {seed or '-'}, solver {solver}"
             f"{', timepoints at the read instants' if marks and bench == 'read' else ''}",
             "* Generated by tools/budget/array16x16.py; do not edit.",
             *(f"* {v}" for v in values.splitlines() if v),
             f".lib {PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner.process}{'_mismatch' if seed else ''}",
             f".option seed={seed or 1}", *([".options klu"] if solver == "klu" else []), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
             f".include {cell_netlist}", "VDD vdd 0 {vdd}"]
    # row 15 controls
    t0 = T_START_NS
    if bench == "read":
        stop = READ_STOP_NS
        rwl = pwl([(0, 0), (t0 + 0.1, 0), (t0 + 0.1 + edge, "{vdd}")])
        wwl, ws = "0", "vdd"
        pch_toggle = pwl([(0, 0), (t0, 0), (t0 + edge, "{vdd}")])
        wd = None
    else:
        t1 = t0 + 0.1                               # WS starts to fall
        t2 = t1 + edge + write["ws_lead_ps"] / 1000  # WWL starts to rise
        t3 = t2 + write["pulse_ns"]                 # WWL starts to fall
        t4 = t3 + edge + write["ws_lag_ps"] / 1000  # WS starts to rise
        stop = t4 + edge + write["settle_ns"]
        rwl = None
        ws = pwl([(0, "{vdd}"), (t1, "{vdd}"), (t1 + edge, 0), (t4, 0), (t4 + edge, "{vdd}")])
        wwl = pwl([(0, 0), (t2, 0), (t2 + edge, "{vdd}"), (t3, "{vdd}"), (t3 + edge, 0)])
        wd = pwl([(0, 0), (t0 + edge, 0), (t0 + 2 * edge, "{vdd}"), (t4 + edge, "{vdd}"), (t4 + 2 * edge, 0)])
        pch_toggle = pwl([(0, 0), (t0, 0), (t0 + edge, "{vdd}"), (t4 + 2 * edge, "{vdd}"), (t4 + 3 * edge, 0)])
        mid = t2 + edge + write["pulse_ns"] / 2
    lines.append(f"VPCH pch_t 0 {pch_toggle}")
    if marks and bench == "read":
        # A source with corners at the read instants makes ngspice land a timepoint on each.
        times = [t0 + 0.1 + after / 1000 for after in READ_AFTER_PS]
        lines += [f"VMARK mark 0 {pwl([(0, 0)] + [(t, 0) for t in times] + [(stop, 0)])}", "RMARK mark 0 1meg"]
    if wd:
        lines.append(f"VWD wd_t 0 {wd}")
    # wordlines, driven from column 0
    for r in range(ROWS):
        drivers = {"rwl": f"rwl{r}_d", "wwl": f"wwl{r}_d", "ws": f"ws{r}_d"} if r == ROWS - 1 else \
            {"rwl": "0", "wwl": "0", "ws": "vdd"}
        if r == ROWS - 1:
            lines.append(f"VRWL rwl{r}_d 0 {rwl or 0}")
            lines.append(f"VWWL wwl{r}_d 0 {wwl if wwl != '0' else 0}")
            lines.append(f"VWS ws{r}_d 0 {ws if ws != 'vdd' else '{vdd}'}")
        for name, driver in drivers.items():
            if rc:
                prev = driver
                for c in range(COLS):
                    lines.append(f"R{name}{r}_{c} {prev} {name}{r}_{c} {r_wl:.4g}")
                    lines.append(f"C{name}{r}_{c} {name}{r}_{c} 0 {c_wl:.4g}f")
                    prev = f"{name}{r}_{c}"
    # column devices and bitlines
    for c in range(COLS):
        bl, blb = f"bl{c}_p", f"blb{c}_p"
        toggles = bench == "read" or c % 2 == 1   # a column writing 0 leaves its pull-up on
        pch = "pch_t" if toggles else "0"
        lines += [f"XPU{c} {bl} {pch} vdd vdd sg13_lv_pmos w={PULLUP_W}u l={L_DEV}u ng=1 m=1",
                  f"XPUB{c} {blb} {pch} vdd vdd sg13_lv_pmos w={PULLUP_W}u l={L_DEV}u ng=1 m=1",
                  f"XEQ{c} {bl} {pch} {blb} vdd sg13_lv_pmos w={EQ_W}u l={L_DEV}u ng=1 m=1",
                  f"XWR{c} {blb} {'wd_t' if wd and c % 2 == 1 else 0} 0 0 sg13_lv_nmos w={WRITE_W}u l={L_DEV}u ng=1 m=1"]
        if rc:
            for name, start in (("bl", bl), ("blb", blb)):
                prev = start
                for r in range(ROWS):
                    lines.append(f"R{name}{c}_{r} {prev} {name}{c}_{r} {r_bl:.4g}")
                    lines.append(f"C{name}{c}_{r} {name}{c}_{r} 0 {c_bl:.4g}f")
                    prev = f"{name}{c}_{r}"
    # Row 15 holds 1 in even columns and every other row the opposite, the swing bench's
    # adverse pattern. States are set by .ic without uic so that the operating point holds them.
    ics = []
    for r in range(ROWS):
        for c in range(COLS):
            bl = _line_nodes("bl", c, ROWS, rc, f"bl{c}_p")[r]
            blb = _line_nodes("blb", c, ROWS, rc, f"blb{c}_p")[r]
            taps = {n: (_line_nodes(n, r, COLS, rc, "")[c] if rc else
                        (f"{n}{r}_d" if r == ROWS - 1 else {"rwl": "0", "wwl": "0", "ws": "vdd"}[n]))
                    for n in ("rwl", "wwl", "ws")}
            lines.append(f"Xc{c}r{r} {bl} {blb} {taps['rwl']} {taps['wwl']} {taps['ws']} vdd 0 za8t")
            one = (c % 2 == 0) == (r == ROWS - 1)
            q, qb = (f"{corner.vdd:g}", "0") if one else ("0", f"{corner.vdd:g}")
            ics.append(f".ic v(xc{c}r{r}.q)={q} v(xc{c}r{r}.qb)={qb}")
    lines += ics
    lines += [f".ic v(bl{c}_p)={corner.vdd:g} v(blb{c}_p)={corner.vdd:g}" for c in range(COLS)]
    step = f"{step_ps:g}p"
    control = [".control", "set num_threads=1"]
    if bench == "read":
        nodes = ["bl14_p", "blb14_p", "bl15_p", "blb15_p"]
        control += [f"save {' '.join(nodes)}", f"tran {step} {stop:.4g}n 0 {step}"]
        for after in READ_AFTER_PS:
            at = f"{t0 + 0.1 + after / 1000:.4g}n"
            control += [f"meas tran {n}_{after} find v({n}) at={at}" for n in nodes]
            control += [f"let split1_{after}ps_mv = 1000*abs(bl14_p_{after} - blb14_p_{after})",
                        f"let split0_{after}ps_mv = 1000*abs(bl15_p_{after} - blb15_p_{after})",
                        f'echo "split1_{after}ps_mv = $&split1_{after}ps_mv"',
                        f'echo "split0_{after}ps_mv = $&split0_{after}ps_mv"']
        control += ["let s1 = v(bl14_p) - v(blb14_p)", "let s0 = v(blb15_p) - v(bl15_p)",
                    f"meas tran t100_1 when s1=0.1 rise=1 from={t0 + 0.1:.4g}n",
                    f"meas tran t100_0 when s0=0.1 rise=1 from={t0 + 0.1:.4g}n",
                    f"let t100_1_ps = 1e12*(t100_1 - {t0 + 0.1:.4g}e-9)",
                    f"let t100_0_ps = 1e12*(t100_0 - {t0 + 0.1:.4g}e-9)",
                    'echo "t100_1_ps = $&t100_1_ps"', 'echo "t100_0_ps = $&t100_0_ps"']
    else:
        control += ["save xc14r15.q xc15r15.q", f"tran {step} {stop:.4g}n 0 {step}",
                    f"meas tran qmid14 find v(xc14r15.q) at={mid:.4g}n",
                    "let q14_end_v = v(xc14r15.q)[length(v(xc14r15.q)) - 1]",
                    "let q15_end_v = v(xc15r15.q)[length(v(xc15r15.q)) - 1]",
                    f"meas tran tflip10 when v(xc14r15.q)={corner.vdd / 2:g} fall=1 from={t2:.4g}n",
                    f"meas tran tflip01 when v(xc15r15.q)={corner.vdd / 2:g} rise=1 from={t2:.4g}n",
                    f"let flip10_ps = 1e12*(tflip10 - {t2:.4g}e-9)", f"let flip01_ps = 1e12*(tflip01 - {t2:.4g}e-9)",
                    'echo "q14_mid_v = $&qmid14"', 'echo "q14_end_v = $&q14_end_v"',
                    'echo "q15_end_v = $&q15_end_v"', 'echo "flip10_ps = $&flip10_ps"', 'echo "flip01_ps = $&flip01_ps"']
    control += [f'echo "sim_ns = {stop:.6g}"', "rusage all", ".endc"]
    return "\n".join(lines + control + [".end", ""])


def write_atomic(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def wire_values() -> tuple:
    """(r_bl, c_bl, r_wl, c_wl, description) of one cell's segment, from the kit's files."""
    try:
        itf = ITF.read_text()
    except OSError as error:
        raise StandinError(f"cannot read the kit's ITF file {ITF}: {error.strerror}") from None
    out = []
    notes = []
    for wire, length in ((BITLINE, PITCH_Y_UM), (WORDLINE, PITCH_X_UM)):
        rpsq = itf_rpsq(itf, wire["layer"])
        cap = magic_wirecap(wire)
        r, c = segment(wire, length, rpsq, cap)
        out += [r, c]
        notes.append(f"{wire['layer']} w {wire['width']} um s {wire['space']} um: RPSQ {rpsq} ohm/sq (ITF), "
                     f"C {cap['total']:.4f} fF/um (Magic: ground {cap['ground']:.4f}, coupling {cap['couple']:.4f}); "
                     f"segment {length} um: R {r:.4g} ohm, C {c:.4g} fF")
    return (*out, "\n".join(notes))


def main(argv: list | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--bench", default="read",
                        help="read (row 15, bitline split of columns 14 and 15 at fixed times after RWL) or "
                             "write (the spec's write pulse on row 15, flip times of columns 14 and 15)")
    parser.add_argument("--corner", default="tt_27")
    parser.add_argument("--step", type=float, default=100.0, help="transient step and max step, ps")
    parser.add_argument("--rc", action=argparse.BooleanOptionalAction, default=True,
                        help="an R and a C per cell on every bitline and wordline (kit ITF sheet resistance, "
                             "capacitance extracted by Magic)")
    parser.add_argument("--solver", default="sparse", help="sparse (ngspice's default here) or klu")
    parser.add_argument("--marks", action="store_true", help="timepoints at the read instants")
    parser.add_argument("--seed", type=int, default=None, help="mismatch seed (mos_<process>_mismatch)")
    parser.add_argument("--cell", type=Path, default=ROOT / "build/netlist/za8t.spice", help="netlist with .subckt za8t")
    parser.add_argument("--spec", type=Path, default=ROOT / "spec/za8t.toml", help="spec with the write pulse")
    parser.add_argument("--out", type=Path, default=ROOT / "build/standin/array16x16.sp", help="the deck written")
    args = parser.parse_args(argv)
    try:
        if not args.cell.is_file():
            raise StandinError(f"no cell netlist {args.cell}: run `make netlists`")
        if "subckt za8t" not in args.cell.read_text().lower():
            raise StandinError(f"{args.cell} holds no .subckt za8t")
        spec = load_spec(args.spec)
        r_bl = c_bl = r_wl = c_wl = 0.0
        notes = ""
        if args.rc:
            r_bl, c_bl, r_wl, c_wl, notes = wire_values()
        text = deck(args.bench, args.corner, args.step, args.rc, args.seed, args.cell.resolve(), spec.write,
                    r_bl, c_bl, r_wl, c_wl, notes, args.solver, args.marks)
        write_atomic(args.out, text)
    except (SpecError, OSError, subprocess.TimeoutExpired) as error:
        print(f"array16x16: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
