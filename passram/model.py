"""Error model of passram: cell margins, sense offset, read failure and access time."""
import math
import os
import re
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import quad
from scipy.special import ndtr
from scipy.stats import norm

from passram import ncurve, spice
from passram.slots import pool_folder, side_by_side

ROOT = Path(__file__).resolve().parents[1]
KIT_MISMATCH = "sg13g2_moslv_mismatch.lib"
TERMS = ("delvto", "factuo", "w", "l")
ARRAY_BITS = 256
TARGET_ARRAY_FAILURE = 1e-9
READ_ROW = 15
FRONT_WAVES = "model_front.data"
FRONT_EDGES = (0.8, 8.8)  # the write and the read, one 125 MHz cycle apart (doc/failures/model_front_cycle.rst)
REPLAYED = ("wl15", "pch_n", "rsel_n0")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    width: float
    length: float
    multiplier: float = 1.0


# Numbers and netlists

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def subcircuit(text, name):
    lines = joined_lines(text)
    start = next((k for k, line in enumerate(lines)
                  if line.lower().startswith(".subckt ") and line.split()[1].lower() == name), None)
    if start is None:
        raise ModelError(f"the netlist defines no subcircuit {name}")
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise ModelError(f"subcircuit {name} has no .ends")
    return lines[start:end + 1]


def subcircuit_names(text):
    return {line.split()[1].lower() for line in joined_lines(text) if line.lower().startswith(".subckt ")}


def devices(text, name):
    """The sg13_lv MOS devices of one subcircuit, with their drawn sizes."""
    found = []
    for line in subcircuit(text, name)[1:-1]:
        words = line.split("$")[0].split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        model = words[5].lower()
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in values or "l" not in values:
            raise ModelError(f"{name}.{words[0]} has no w or l")
        found.append(Device(words[0].lower(), model[-4:], spice_number(values["w"]),
                            spice_number(values["l"]), spice_number(values.get("m", "1"))))
    if not found:
        raise ModelError(f"subcircuit {name} holds no sg13_lv device")
    return found


def port_capacitance(text, name, ports):
    """Extracted capacitance on each port of a subcircuit, couplings counted to ground."""
    totals = {port.lower(): 0.0 for port in ports}
    for line in subcircuit(text, name)[1:-1]:
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        for net in (words[1].lower(), words[2].lower()):
            if net in totals:
                totals[net] += spice_number(words[3])
    return totals


# Kit mismatch

def kit_coefficients(path):
    """The kit's mismatch parameters, e.g. ('nmos', 'delvto') -> 0.0039 (V um)."""
    coefficients = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.param\s+sg13g2_lv_(nmos|pmos)_(\w+)_mm\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            coefficients[(match.group(1).lower(), match.group(2).lower())] = spice_number(match.group(3))
    for kind in ("nmos", "pmos"):
        for term in ("delvto", "factuo", "dw", "dl"):
            if (kind, term) not in coefficients:
                raise ModelError(f"{path} gives no {kind} {term} mismatch")
    return coefficients


def term_sigmas(device, coefficients):
    """One sigma of each mismatch term, as the kit draws it with agauss.

    Threshold (V) and mobility factor scale with 1/sqrt(m W L), W L in um^2; width and
    length move by a fixed absolute amount (m).
    """
    area = device.multiplier * device.width * device.length * 1e12
    return {"delvto": coefficients[(device.kind, "delvto")] / math.sqrt(area),
            "factuo": coefficients[(device.kind, "factuo")] / math.sqrt(area),
            "w": coefficients[(device.kind, "dw")],
            "l": coefficients[(device.kind, "dl")]}


def nominal_value(device, term):
    return {"delvto": 0.0, "factuo": 1.0, "w": device.width, "l": device.length}[term]


def instance(path, device):
    return f"n.{path}.{device.name}.nsg13_lv_{device.kind}"


# Statistics

def taylor(nominal, plus, minus, sigmas, steps=None):
    """Second-order mean and first-order variance of a figure from central differences.

    plus[k] and minus[k] are the figure with term k moved by +steps[k] and -steps[k]; the steps
    default to the sigmas. mean = f0 + 1/2 sum f''_k sigma_k^2, variance = sum (f'_k sigma_k)^2.
    """
    plus, minus, sigmas = (np.asarray(values, dtype=float) for values in (plus, minus, sigmas))
    steps = sigmas if steps is None else np.asarray(steps, dtype=float)
    if not (plus.shape == minus.shape == sigmas.shape == steps.shape) or plus.ndim != 1:
        raise ModelError("plus, minus, sigmas and steps must be equal 1-D lists")
    if np.any(steps <= 0):
        raise ModelError("every step must be positive")
    gradient = (plus - minus) / (2 * steps)
    curvature = (plus - 2 * nominal + minus) / steps ** 2
    mean = nominal + 0.5 * float(np.sum(curvature * sigmas ** 2))
    variance = float(np.sum((gradient * sigmas) ** 2))
    return mean, variance


def failure_probability(mu_split, sigma_split, sigma_offset):
    """Read failure of one bit and of the array, P = Phi(-mu / sqrt(sigma^2 + sigma_offset^2))."""
    mu_split = np.asarray(mu_split, dtype=float)
    spread = np.sqrt(np.asarray(sigma_split, dtype=float) ** 2 + sigma_offset ** 2)
    if np.any(spread <= 0):
        raise ModelError("the split and the offset have no spread")
    bit = norm.cdf(-mu_split / spread)
    array = -np.expm1(ARRAY_BITS * np.log1p(-bit))
    return bit, array


def time_at_failure(times, array_failure, target=TARGET_ARRAY_FAILURE):
    """First time at which the array's failure probability falls to the target, or None."""
    times = np.asarray(times, dtype=float)
    logs = np.log10(np.maximum(np.asarray(array_failure, dtype=float), 1e-300))
    below = np.nonzero(logs <= math.log10(target))[0]
    if len(below) == 0:
        return None
    k = below[0]
    if k == 0:
        return float(times[0])
    fraction = (logs[k - 1] - math.log10(target)) / (logs[k - 1] - logs[k])
    return float(times[k - 1] + fraction * (times[k] - times[k - 1]))


# ngspice

STOPPED = ("Timestep too small", "aborted", "could not be simulated", "No matching instances", "no such vector", "Unknown parameter", "simulation(s) aborted")

# The operating point skips the direct Newton attempt, which fails on the front end and the
# macro and cost about half of their operating point's time; source stepping alone fell back to a
# transient operating point on the macro with KLU at tt (doc/failures/operating_point_direct_attempt.rst).
OPTIONS = ".options method=trap reltol=1e-4 rshunt=1e9 itl1=500 itl4=100 noopiter"


# a run that stopped, whose operating point fell back to a transient one, or whose .ic missed its net
check_log = spice.checker(STOPPED, ModelError)


CPU_LOCK = threading.Lock()


def run(deck, folder, name, cpu):
    """One deck to its end, its CPU time added to cpu["s"] also when it runs in a lane of its own."""
    own = {"s": 0.0}
    try:
        return spice.run(deck, folder, name, own, check_log)
    finally:
        with CPU_LOCK:
            cpu["s"] += own["s"]


def includes(paths):
    return "".join(f".include {path}\n" for path in paths)


def expect(values, names, deck):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ModelError(f"{deck} printed no " + ", ".join(missing))


# Cases: one mismatch term of one device moved by plus or minus one sigma

def cases(device_list, coefficients):
    """(label, device, term, value, sigma) for every term and sign, in a fixed order."""
    found = []
    for device in device_list:
        sigmas = term_sigmas(device, coefficients)
        for term in TERMS:
            for sign, label in ((1, "p"), (-1, "m")):
                value = nominal_value(device, term) + sign * sigmas[term]
                found.append((f"{device.name}_{term}_{label}", device, term, value, sigmas[term]))
    return found


def alter_lines(path, device, term, value):
    return [f"alter {instance(path, device)} {term} = {value:.9g}"]


def summarize(nominal, results, device_list, coefficients, terms=TERMS):
    plus, minus, sigmas = [], [], []
    for device in device_list:
        device_sigmas = term_sigmas(device, coefficients)
        for term in terms:
            plus.append(results[f"{device.name}_{term}_p"])
            minus.append(results[f"{device.name}_{term}_m"])
            sigmas.append(device_sigmas[term])
    return taylor(nominal, plus, minus, sigmas)


# N-curves of the judged half: QB swept, Q holding 1

def ncurve_deck(header, netlist, vdd, case_list):
    lines = ["passram error model: read N-curves with one mismatch term moved",
             includes([header, netlist]),
             "Xcell BL BLB WL VDDA 0 bitcell",
             "VDDA VDDA 0 {vdd}", "VWL WL 0 {vdd}", "VBL BL 0 {vdd}", "VBLB BLB 0 {vdd}",
             "VQB SQB 0 0", "RQB SQB xcell.qb 1m",
             ".control", "set num_threads=1", "option reltol=1e-4 abstol=1e-15"]
    sweep = f"dc VQB -0.1 {vdd + 0.1:.4f} 1m"
    for label, device, term, value, _ in [("nominal", None, None, None, None)] + case_list:
        if device is not None:
            lines += alter_lines("xcell", device, term, value)
        lines += [sweep, "let iin = -i(vqb)", "let iread = -i(vblb)", f"wrdata ncurve_{label}.data iin iread",
                  "destroy"]
        if device is not None:
            lines += alter_lines("xcell", device, term, nominal_value(device, term))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    try:
        return ncurve.read_wrdata(path)
    except (OSError, ncurve.NcurveError) as error:
        raise ModelError(f"{path}: {error}") from None


def ncurve_figures(path):
    voltage, vectors = read_sweep(path)
    if len(vectors) < 2:
        raise ModelError(f"{path}: no read current beside the node current")
    try:
        curve = ncurve.extract(voltage, vectors[0])
    except ncurve.NcurveError as error:
        raise ModelError(f"{path}: {error}") from None
    return {"svnm": curve.svnm, "wtv": curve.wtv, "spnm": curve.spnm,
            "iread": ncurve.value_at(voltage, vectors[1], curve.a)}, curve, voltage, vectors[0]


def cell_statistics(folder, case_list, device_list, coefficients):
    try:
        nominal, curve, voltage, current = ncurve_figures(folder / "ncurve_nominal.data")
        shifted = {label: ncurve_figures(folder / f"ncurve_{label}.data")[0] for label, *_ in case_list}
    except (OSError, ncurve.NcurveError) as error:
        raise ModelError(str(error)) from None
    statistics = {}
    for figure in ("svnm", "wtv", "spnm", "iread"):
        results = {label: values[figure] for label, values in shifted.items()}
        mean, variance = summarize(nominal[figure], results, device_list, coefficients)
        _, variance_vth = summarize(nominal[figure], results, device_list, coefficients, ("delvto",))
        statistics[figure] = (nominal[figure], mean, math.sqrt(variance), math.sqrt(variance_vth))
    return statistics, curve, voltage, current


# Sense amplifier offset

def sense_deck(header, netlist, vdd, case_list, count=12, bracket=0.1):
    """Offset search for every case: a bisection of fixed count on the input split.

    The split is held by DC sources on the bitlines behind the real read mux, which closes
    when SAE rises, as in the sense bench. Ideal sources straight on SBL/SBLB would absorb the
    kickback and roughly double the weight of the cross-coupled pair. SBL above SBLB by more
    than the offset gives OUT high.
    """
    lines = ["passram error model: sense amplifier offset with one mismatch term moved",
             includes([header, netlist]),
             "VDD vdd 0 {vdd}", "VBL bl 0 {vdd}", "VBLB blb 0 {vdd}",
             "XMUX0 bl blb sbl sblb vdd vdd rsel_n 0 vdd 0 colmux",
             "XMUX1 vdd vdd sbl sblb vdd vdd vdd 0 vdd 0 colmux",
             "XMUX2 vdd vdd sbl sblb vdd vdd vdd 0 vdd 0 colmux",
             "XMUX3 vdd vdd sbl sblb vdd vdd vdd 0 vdd 0 colmux",
             "XPCHS sbl sblb pch_n vdd precharge",
             "VPCH pch_src 0 pwl(0 0 0.1n 0 0.15n {vdd})", "RPCH pch_src pch_n 1k",
             "VSAE sae_src 0 pwl(0 0 0.6n 0 0.65n {vdd})", "RSAE sae_src sae 1k",
             "VRSEL rsel_src 0 pwl(0 0 0.6n 0 0.65n {vdd})", "RRSEL rsel_src rsel_n 1k",
             "XSA sbl sblb sae out outb vdd 0 sense_amp",
             "XOL out outb q done vdd 0 output_latch", "CQ q 0 20f", "CDONE done 0 5f",
             ".options method=gear reltol=1e-4",
             ".control", "set num_threads=1", "save v(out) v(outb)"]

    # vectors made before the first tran outlive each destroyed tran plot
    lines += ["let lo = 0", "let hi = 0", "let dv = 0", "let side = 0", "let side_lo = 0", "let side_hi = 0",
              "let level_p = 0", "let level_n = 0", "let k = 0", "let offset = 0"]
    decide = ["alter vbl = $&level_p", "alter vblb = $&level_n", "tran 5p 1.2n",
              "let side = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]", "destroy"]
    for label, device, term, value, _ in [("nominal", None, None, None, None)] + case_list:
        if device is not None:
            lines += alter_lines("xsa", device, term, value)
        lines += [f"let lo = {-bracket}", f"let hi = {bracket}"]
        for end, name in (("lo", "side_lo"), ("hi", "side_hi")):
            lines += [f"let level_p = {vdd} + {end} * ({end} lt 0)", f"let level_n = {vdd} - {end} * ({end} gt 0)"]
            lines += decide + [f"let {name} = side"]
        lines += ["let k = 0", f"while k < {count}", "  let dv = (lo + hi) / 2",
                  f"  let level_p = {vdd} + dv * (dv lt 0)", f"  let level_n = {vdd} - dv * (dv gt 0)"]
        lines += ["  " + line for line in decide]
        lines += ["  if side > 0", "    let hi = dv", "  else", "    let lo = dv", "  end", "  let k = k + 1", "end",
                  "let offset = 1000 * (lo + hi) / 2",
                  "if (side_lo < 0) and (side_hi > 0)",
                  f'  echo "offset_{label} = $&offset"', "end"]
        if device is not None:
            lines += alter_lines("xsa", device, term, nominal_value(device, term))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_statistics(values, case_list):
    """Offset sigma (mV) from one-sided shifts: each term's offset change added in quadrature."""
    names = ["offset_nominal"] + [f"offset_{label}" for label, *_ in case_list]
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError("the offset search did not bracket for " + ", ".join(n[7:] for n in missing))
    changes = np.array([values[f"offset_{label}"] - values["offset_nominal"] for label, *_ in case_list])
    threshold = np.array([term == "delvto" for _, _, term, _, _ in case_list])
    return values["offset_nominal"], math.sqrt(float(np.sum(changes ** 2))), \
        math.sqrt(float(np.sum(changes[threshold] ** 2)))


def one_sided(case_list):
    return [case for case in case_list if case[0].endswith("_p")]


# Access steps on the blocks

def row_address(row, column=0):
    return [(column >> 0) & 1, (column >> 1) & 1, (row >> 0) & 1, (row >> 1) & 1, (row >> 2) & 1, (row >> 3) & 1]


def front_deck(header, netlist, slice_caps, clock_edges=FRONT_EDGES):
    """CLK to WL15 and WL15 to SAE on control, decoders, row drivers, dummy row and replica.

    WL15 carries the 16 access-gate pairs of its row, its wire estimate and the extracted
    wiring of the four slices, and SAE, PCH_N, RSEL_N, WSEL and WPULSE carry the blocks of the
    four bits that hang on them. The extraction is capacitance only, so WL15 is one node and
    its far end, at the gates of bit 3, is the node that is measured.

    Row 15 is written and then read, as in the access bench, and the read is measured. The
    write leaves the inner nodes of the control block's gate stacks where a cycle leaves
    them. From the operating point alone the inner nodes of the RDEN stack start below
    ground, RDEN rises late and RSEL_N0 falls only to 0.5 V at tt, against 0.2 V in the macro.
    The two clock edges are one 125 MHz cycle apart and WE falls 2 ns before the second, as in
    the access stimulus: with 4 ns between them the write had not ended at ss and fs, and the
    read never started.
    """
    first, clock_edge = clock_edges
    address = row_address(READ_ROW)
    lines = ["passram error model: clock to wordline and wordline to SAE",
             includes([header, netlist]),
             "VVDD VDD 0 {vdd}", "VVDDA VDDA 0 {vdd}"]

    # pins, as the access stimulus drives them
    fall = (first + clock_edge) / 2
    lines.append(f"VCLK CLK_DRV 0 PWL(0 0 {first}n 0 {first + 0.05}n {{vdd}} {fall}n {{vdd}} {fall + 0.05}n 0"
                 f" {clock_edge}n 0 {clock_edge + 0.05}n {{vdd}})")
    pins = {"CE": "{vdd}"}
    pins.update({f"A{k}": "{vdd}" if bit else "0" for k, bit in enumerate(address)})
    pins.update({f"D{k}": "0" for k in range(4)})
    for pin, level in pins.items():
        lines.append(f"V{pin} {pin}_DRV 0 PWL(0 0 0.3n 0 0.35n {level})")
    lines.append(f"VWE WE_DRV 0 PWL(0 0 0.3n 0 0.35n {{vdd}} {clock_edge - 2}n {{vdd}} {clock_edge - 1.95}n 0)")
    for pin in ["CLK", "WE"] + list(pins):
        lines += [f"R{pin} {pin}_DRV {pin} 200", f"C{pin} {pin} 0 10f"]

    # control, decoders and the replica path, connected as in the macro
    # DONE0 to DONE3 are held low: the sense-done gate only times the return of precharge, after SAE
    lines.append("XCTL CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 RDONE RWL 0 0 0 0 AL0 AL1 AL2 AL3 AL4 AL5"
                 " DL0 DL1 DL2 DL3 WLEN PCH_N SAE RDEN WREN WPULSE WLOFF VDD 0 control")
    lines.append("XPRE AL2 AL3 AL4 AL5 WLEN PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD 0 predecoder")
    for row in range(16):
        lines.append(f"XROW{row} PA{row % 4} PB{row // 4} WLOFF WL{row} VDD 0 row_driver")
    lines.append("XCDEC AL0 AL1 RDEN WREN RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 VDD 0 column_decoder")
    lines.append("XDUM WLEN RWL VDD 0 dummy_row")
    lines.append("XREP RWL RBL RSBL RDONE PCH_N VDD VDDA 0 replica")

    # wire estimates of the macro and array levels
    lines += ["CRWL RWL 0 10f", "CWLOFF WLOFF 0 8f", "CRBL RBL 0 9f", "CRSBL RSBL 0 3f"]
    for net in ["PCH_N", "SAE", "WPULSE"] + [f"RSEL_N{k}" for k in range(4)] + [f"WSEL{k}" for k in range(4)]:
        lines.append(f"CW{net} {net} 0 6.38f")
    for row in range(16):
        lines.append(f"CWL{row} WL{row} 0 7.65f")

    # the drawn slice's own wiring in each of the four bits
    for net, port in (("WL15", "wl15"), ("SAE", "sae"), ("PCH_N", "pch_n"), ("RSEL_N0", "rsel_n"),
                      ("WSEL0", "wsel"), ("WPULSE", "wpulse")):
        lines.append(f"CSLICE_{net} {net} 0 {4 * slice_caps[port]:.6g}")

    # loads of the four bits: cells of row 15, precharge, mux, sense amplifiers, write drivers
    for bit in range(4):
        for column in range(4):
            lines.append(f"XC{bit}_{column} VDDA VDDA WL15 VDDA 0 bitcell")
            lines.append(f"XPCH{bit}_{column} VDDA VDDA PCH_N VDD precharge")
            lines.append(f"XMUX{bit}_{column} VDDA VDDA VDDA VDDA VDDA VDDA RSEL_N{column} WSEL{column} VDD 0 colmux")
        lines.append(f"XSPCH{bit} VDDA VDDA PCH_N VDD precharge")
        lines.append(f"XSA{bit} VDDA VDDA SAE OUT{bit} OUTB{bit} VDD 0 sense_amp")
        lines.append(f"XWD{bit} VDDA VDDA DL{bit} WPULSE VDD 0 write_driver")
    for bit in range(4):
        for column in range(4):
            lines.append(f".ic v(xc{bit}_{column}.q)={{vdd}} v(xc{bit}_{column}.qb)=0")
    lines.append(".ic v(xctl.acc)=0 v(xctl.we_s)={vdd}")

    lines += [OPTIONS,
              ".control", "set num_threads=1", "save v(clk) v(wl15) v(sae) v(rwl) v(xc3_3.q) v(pch_n) v(rsel_n0)",
              f"tran 2p {clock_edge + 2}n",
              f"wrdata {FRONT_WAVES} " + " ".join(f"v({net})" for net in REPLAYED + ("sae",)),
              "let half = v(clk)[length(v(clk)) - 1] / 2",
              "let low = 0.2 * 2 * half", "let high = 0.8 * 2 * half",
              "let t_clk = -1", "let t_wl = -1", "let t_sae = -1", "let sae_edge = -1", "let wl_edge = -1",
              f"meas tran t_clk when v(clk)=$&half rise=1 from={clock_edge - 0.5}n",
              f"meas tran t_wl when v(wl15)=$&half rise=1 from={clock_edge}n",
              f"meas tran t_sae when v(sae)=$&half rise=1 from={clock_edge}n",
              f"meas tran sae_edge trig v(sae) val=$&low td={clock_edge}n rise=1 targ v(sae) val=$&high td={clock_edge}n rise=1",
              f"meas tran wl_edge trig v(wl15) val=$&low td={clock_edge}n rise=1 targ v(wl15) val=$&high td={clock_edge}n rise=1",
              "let clk_wl_ns = (t_wl - t_clk) * 1e9", "let wl_sae_ns = (t_sae - t_wl) * 1e9",
              "let sae_edge_ps = sae_edge * 1e12", "let wl_edge_ps = wl_edge * 1e12",
              "if (t_clk > 0) and (t_wl > 0) and (t_sae > 0) and (sae_edge > 0) and (wl_edge > 0)",
              '  echo "clk_wl_ns = $&clk_wl_ns"', '  echo "wl_sae_ns = $&wl_sae_ns"',
              '  echo "sae_edge_ps = $&sae_edge_ps"', '  echo "wl_edge_ps = $&wl_edge_ps"', "end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bit_state_lines(state_text):
    """The checkerboard .ic lines of bit 0, moved from the macro to the lone bit XBIT."""
    lines = []
    for line in state_text.splitlines():
        if line.startswith(".ic") and "xmac.xarr.xbit0." in line:
            lines.append(line.replace("xmac.xarr.xbit0.", "xbit."))
    if not lines:
        raise ModelError("the macro state gives no .ic for bit 0")
    return lines


def edge(source, times_levels):
    points = " ".join(f"{time} {level}" for time, level in times_levels)
    return f"V{source} {source} 0 PWL({points})"


def bit_lines(header, netlist, title):
    lines = [title, includes([header, netlist, ROOT / "netlist" / "column.sp", ROOT / "netlist" / "bit.sp"]),
             "VVDD VDD 0 {vdd}", "VVDDA VDDA 0 {vdd}",
             "XBIT " + " ".join(f"WL{row}" for row in range(16))
             + " PCH_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 0 0 0 0 SAE 0 0 Q DONE VDD VDDA 0 bit",
             "CQ Q 0 20f"]
    for row in range(14):
        lines.append(f"VWL{row} WL{row} 0 0")
    lines += ["RSEL1 RSEL_N1 VDD 1", "RSEL2 RSEL_N2 VDD 1", "RSEL3 RSEL_N3 VDD 1"]
    return lines


def read_state_lines(state_lines):
    return state_lines + [f".ic v(xbit.xslice.xc{READ_ROW}_q)=0 v(xbit.xslice.xc{READ_ROW}_qb)={{vdd}}",
                          f".ic v(xbit.xslice.xc{READ_ROW - 1}_q)={{vdd}} v(xbit.xslice.xc{READ_ROW - 1}_qb)=0",
                          ".ic v(q)={vdd} v(xbit.xol.qk)=0"]


def read_deck(header, netlist, vdd, state_lines, wl_sae_ns, wl_edge_ps, sae_edge_ps):
    """SAE to Q on one bit with its extracted slice.

    Row 15 is read (0, Q from 1) and then row 14 (1, Q from 0), with SAE at the time that
    the front end gives and the mux closing as SAE rises.
    """
    ramp = wl_edge_ps * 1e-3 / 0.6
    sae_ramp = sae_edge_ps * 1e-3 / 0.6
    wl_start = 1.2 - ramp / 2
    sae1 = 1.2 + wl_sae_ns
    sae2 = 5.2 + wl_sae_ns

    lines = bit_lines(header, netlist, "passram error model: SAE to Q on one bit")
    lines.append(edge("WL15", [("0", "0"), (f"{wl_start:.4f}n", "0"), (f"{wl_start + ramp:.4f}n", "{vdd}"),
                               (f"{sae1 + 0.3:.4f}n", "{vdd}"), (f"{sae1 + 0.3 + ramp:.4f}n", "0")]))
    lines.append(edge("WL14", [("0", "0"), (f"{4 + wl_start:.4f}n", "0"), (f"{4 + wl_start + ramp:.4f}n", "{vdd}"),
                               (f"{sae2 + 0.3:.4f}n", "{vdd}"), (f"{sae2 + 0.3 + ramp:.4f}n", "0")]))
    lines.append(edge("PCH_N", [("0", "0"), ("0.9n", "0"), ("0.95n", "{vdd}"),
                                (f"{sae1 + 0.6:.4f}n", "{vdd}"), (f"{sae1 + 0.65:.4f}n", "0"),
                                ("4.9n", "0"), ("4.95n", "{vdd}"),
                                (f"{sae2 + 0.6:.4f}n", "{vdd}"), (f"{sae2 + 0.65:.4f}n", "0")]))
    sae_points = [("0", "0"), (f"{sae1 - sae_ramp / 2:.4f}n", "0"), (f"{sae1 + sae_ramp / 2:.4f}n", "{vdd}"),
                  ("4n", "{vdd}"), ("4.05n", "0"), (f"{sae2 - sae_ramp / 2:.4f}n", "0"),
                  (f"{sae2 + sae_ramp / 2:.4f}n", "{vdd}")]
    lines.append(edge("SAE", sae_points))
    lines.append(edge("RSEL_N0", sae_points))
    lines += read_state_lines(state_lines)

    lines += [OPTIONS,
              ".control", "set num_threads=1", "save v(sae) v(q)",
              f"let half = {vdd / 2}", f"let low = {0.1 * vdd}", f"let high = {0.9 * vdd}",
              "let t_sae0 = -1", "let t_q0 = -1", "let t_sae1 = -1", "let t_q1 = -1",
              "tran 2p 9n",
              "meas tran t_sae0 when v(sae)=$&half rise=1",
              "meas tran t_q0 when v(q)=$&low fall=1",
              "meas tran t_sae1 when v(sae)=$&half rise=2",
              "meas tran t_q1 when v(q)=$&high rise=1 from=5n",
              "let sae_q0_ns = (t_q0 - t_sae0) * 1e9", "let sae_q1_ns = (t_q1 - t_sae1) * 1e9",
              "if (t_sae0 > 0) and (t_q0 > 0) and (t_sae1 > 0) and (t_q1 > 0)",
              '  echo "sae_q0_ns = $&sae_q0_ns"', '  echo "sae_q1_ns = $&sae_q1_ns"', "end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Read split on the front end's edges

def crossing(times, values, level, rising=True, after=None):
    """First time after `after` at which values pass the level in the given direction, or None."""
    times = np.asarray(times, dtype=float)
    above = np.asarray(values, dtype=float) - level
    for k in range(1, len(times)):
        if after is not None and times[k] < after:
            continue
        if (rising and above[k - 1] < 0 <= above[k]) or (not rising and above[k - 1] > 0 >= above[k]):
            if above[k] == above[k - 1]:
                return float(times[k])
            return float(times[k - 1] + above[k - 1] / (above[k - 1] - above[k]) * (times[k] - times[k - 1]))
    return None


def front_waves(path, vdd, after=FRONT_EDGES[1] * 1e-9):
    """WL15, PCH_N and RSEL_N0 of the front end, and the times of WL15 and SAE at 50% (s)
    in the read that starts at the clock edge `after`."""
    try:
        times, vectors = ncurve.read_wrdata(path)
    except (OSError, ncurve.NcurveError) as error:
        raise ModelError(str(error)) from None
    if len(vectors) != len(REPLAYED) + 1:
        raise ModelError(f"{path}: {len(vectors)} vectors where WL15, PCH_N, RSEL_N0 and SAE were written")
    t_wl = crossing(times, vectors[0], vdd / 2, after=after)
    if t_wl is None:
        raise ModelError(f"{path}: WL15 does not rise after {after * 1e9:.4g} ns")
    t_sae = crossing(times, vectors[-1], vdd / 2, after=t_wl)
    if t_sae is None:
        raise ModelError(f"{path}: SAE never rises after WL15")
    return times, dict(zip(REPLAYED, vectors)), t_wl, t_sae


def thinned(times, levels, tolerance):
    """Indices of the samples that keep every dropped sample within the tolerance of its chord."""
    kept = [0]
    while kept[-1] < len(times) - 1:
        start = kept[-1]
        end = start + 1
        while end + 1 < len(times):
            span = slice(start + 1, end + 1)
            chord = np.interp(times[span], [times[start], times[end + 1]], [levels[start], levels[end + 1]])
            if np.max(np.abs(chord - levels[span])) > tolerance:
                break
            end += 1
        kept.append(end)
    return kept


def replay(times, values, t_from, t_to, shift, step=2e-12, tolerance=2e-3):
    """PWL points of a waveform from t_from to t_to, moved by shift; the source holds the last level.

    The waveform is resampled on a fine grid and then thinned, because every PWL corner is a
    breakpoint of the transient.
    """
    times = np.asarray(times, dtype=float)
    if t_from < times[0] or t_to > times[-1] or t_to <= t_from:
        raise ModelError(f"the replayed stretch {t_from:.4g} s to {t_to:.4g} s lies outside the front-end run")
    count = int(math.ceil((t_to - t_from) / step))
    grid = np.append(t_from + step * np.arange(count), t_to)
    levels = np.interp(grid, times, np.asarray(values, dtype=float))
    return [(f"{(grid[k] + shift) * 1e9:.5f}n", f"{levels[k]:.5f}") for k in thinned(grid, levels, tolerance)]


def replayed_source(source, points, per_line=6):
    lines = [f"V{source} {source} 0 PWL("]
    for k in range(0, len(points), per_line):
        lines.append("+ " + " ".join(f"{time} {level}" for time, level in points[k:k + per_line]))
    lines[-1] += ")"
    return lines


def split_deck(header, netlist, vdd, state_lines, waves, wl_at=1.2e-9, split_window_ns=2.5):
    """The split at SBL/SBLB against time on one bit, SAE held low.

    WL15, PCH_N and RSEL_N0 replay the front end's waveforms from wl_at before WL15 to SAE,
    so that the precharge release and the column decoder's pulse on RSEL_N0 are those of the
    read path. After SAE each holds its last level, so the split beyond the SAE time is what
    the mux left on SBL/SBLB.
    """
    times, vectors, t_wl, t_sae = waves
    shift = wl_at - t_wl
    lines = bit_lines(header, netlist, "passram error model: the read split on one bit")
    lines += ["VWL14 WL14 0 0", "VSAE SAE 0 0"]
    for net in REPLAYED:
        lines += replayed_source(net.upper(), replay(times, vectors[net], t_wl - wl_at, t_sae, shift))
    lines += read_state_lines(state_lines)

    lines += [OPTIONS,
              ".control", "set num_threads=1", "save v(wl15) v(xbit.sbl) v(xbit.sblb)",
              f"let half = {vdd / 2}", "let t_wl = -1",
              f"tran 2p {wl_at * 1e9 + split_window_ns + 0.1:.4f}n",
              "meas tran t_wl when v(wl15)=$&half rise=1",
              "let split = v(xbit.sblb) - v(xbit.sbl)",
              "wrdata model_split.data split",
              "if t_wl > 0", '  echo "split_wl_s = $&t_wl"', "end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_split(path, t_wl):
    """The split at SBL/SBLB (V) against time from WL15 at 50% (s), from wrdata."""
    try:
        times, vectors = ncurve.read_wrdata(path)
    except (OSError, ncurve.NcurveError) as error:
        raise ModelError(str(error)) from None
    split = vectors[0]
    after = times >= t_wl
    if np.count_nonzero(after) < 3:
        raise ModelError(f"{path}: the split sweep ends before the wordline rises")
    return times[after] - t_wl, split[after]


# Whole-macro access run

ACCESS_BENCH = """passram error model: write 1 and read 1 on bit 0 of row 15, column 0 through the whole macro
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/stimulus/access_first.sp
.include $ROOT/benches/stimulus/macro_state.sp
VVDD VDD 0 {vdd}
VVDDA VDDA 0 {vdd}
.include $ROOT/benches/stimulus/access_state.sp
$OPTIONS klu
.tran 20p {tstop} 0 0.5n
"""

# the read of cycle 1, its edge at 13 ns, measured as the access bench measures it
ACCESS_MEASURES = """.control
set num_threads=1
save v(clk) v(q0) v(vdd) v(xmac.sae) v(xmac.wl15) v(xmac.xarr.xbit0.sbl) v(xmac.xarr.xbit0.sblb)
run
let vdd_level = -1
let clk1 = -1
let q1 = -1
let sae1 = -1
let wl1 = -1
let sbl1 = -1
let sblb1 = -1
meas tran vdd_level find v(vdd) at=4.9n
let half = vdd_level / 2
let high = 0.9 * vdd_level
meas tran clk1 when v(clk)=$&half rise=2
meas tran q1 when v(q0)=$&high rise=last from=13n to=21n
meas tran sae1 when v(xmac.sae)=$&half rise=1 from=13n to=21n
meas tran wl1 when v(xmac.wl15)=$&half rise=1 from=13n to=21n
if (sae1 gt 0)
  meas tran sbl1 find v(xmac.xarr.xbit0.sbl) at=$&sae1
  meas tran sblb1 find v(xmac.xarr.xbit0.sblb) at=$&sae1
end
if (clk1 gt 0) and (q1 gt 0) and (sae1 gt 0) and (wl1 gt 0) and (sbl1 gt 0) and (sblb1 gt 0)
  let access_ns = (q1 - clk1) * 1e9
  let split_min_mv = (sbl1 - sblb1) * 1000
  let sim_clk_wl1_ns = (wl1 - clk1) * 1e9
  let sim_wl_sae1_ns = (sae1 - wl1) * 1e9
  let sim_sae_q1_ns = (q1 - sae1) * 1e9
  echo "access_ns = $&access_ns"
  echo "split_min_mv = $&split_min_mv"
  echo "sim_clk_wl1_ns = $&sim_clk_wl1_ns"
  echo "sim_wl_sae1_ns = $&sim_wl_sae1_ns"
  echo "sim_sae_q1_ns = $&sim_sae_q1_ns"
end
rusage all
.endc
.end
"""


def expanded(text, cells, seen=()):
    """Deck text with its $ROOT includes inlined, less the files of cells that the netlist holds."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        target = ROOT / match.group(1)
        if target.parent.name == "netlist" and target.stem.lower() in cells:
            continue
        if target in seen:
            raise ModelError(f"{target} includes itself")
        if not target.is_file():
            raise ModelError(f"the model's macro run includes {target}, which does not exist")
        lines.append(expanded(target.read_text(), cells, seen + (target,)))
    return "\n".join(lines)


def access_deck(header, netlist, cells):
    """One write and one read through the whole macro, with the read's three steps."""
    title, _, body = expanded(ACCESS_BENCH, cells).partition("\n")
    body = body.replace("$OPTIONS", OPTIONS)
    return f"{title}\n{includes([header, netlist])}{body}\n{ACCESS_MEASURES}"


def relative_error_pct(model_value, sim_value):
    if sim_value == 0:
        raise ModelError("the simulated value to compare with is zero")
    return 100 * abs(model_value / sim_value - 1)


# Data retention: each stored state's hold margin at low VDDA

DRV_LEVELS = tuple(round(0.04 + 0.02 * k, 2) for k in range(19))  # VDDA, 40 to 400 mV
MARGIN_STEP = 0.5e-3
RETENTION_STEP = 1e-3
SWITCHED_BELOW = -1e-3  # the merged nominal nodes stay within a few uV of each other
BLOCK_CELLS = 256
DRV_BLOCKS = (1, 16, 256, 4096)
DRV_WORST_PROBABILITY = 1e-3
STATES = ("1", "0")
HELD = {"1": "v(xcell.q) - v(xcell.qb)", "0": "v(xcell.qb) - v(xcell.q)"}
UPSETTING = {"1": 1, "0": -1}  # the sign of NOISE that pushes each state towards the other


def noisy_cell(text):
    """The bit cell with a DC source in series with the gates of each inverter.

    NOISE raises the gates that QB drives and lowers the gates that Q drives, so a positive
    NOISE pushes a stored 1 (Q high) towards 0, and a negative one a stored 0 towards 1.
    """
    lines = subcircuit(text, "bitcell")
    ports = lines[0].split()[2:]
    moved = {"qb": "GL", "q": "GR"}
    body, gates = [], []
    for line in lines[1:-1]:
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[2].lower() in moved:
            gates.append(words[2].lower())
            words[2] = moved[words[2].lower()]
        body.append(" ".join(words))
    if sorted(set(gates)) != ["q", "qb"]:
        raise ModelError("the bit cell has no gates on both Q and QB")
    return ([f".subckt noisy_bitcell {' '.join(ports)} NOISE"] + body
            + ["EL GL QB NOISE 0 1", "ER GR Q 0 NOISE 1", ".ends noisy_bitcell"])


def sweep_reach(level, step=MARGIN_STEP):
    """Half the noise range swept at one VDDA level, a whole number of steps.

    A hold margin never exceeds half the supply, so at -reach the other state is gone and the
    swept state is the cell's only one.
    """
    return step * math.ceil((0.45 * level + 0.05) / step)


# the row driver and the precharge hold WL and the bitlines within microvolts of their rails
STANDBY = ["VDDA VDDA 0 {vdd}", "VWL WL 0 0", "VBL BL 0 {vdd}", "VBLB BLB 0 {vdd}"]


def margin_deck(header, netlist, cell_lines, case_list, levels=DRV_LEVELS, step=MARGIN_STEP):
    """Hold-margin sweeps of both stored states at each VDDA level in standby, for every case.

    Each sweep starts from noise that leaves the state as the cell's only one and ends past
    the noise at which it is lost, so a state already lost at zero noise gives a negative
    margin. The sweeps of one case and state are appended to one file, a level a block, with
    seven digits, which resolve a microvolt at the largest noise.
    """
    lines = ["passram error model: hold margins of both stored states at low VDDA",
             includes([header, netlist]), *cell_lines,
             "Xcell BL BLB WL VDDA 0 NOISE noisy_bitcell", *STANDBY, "VNOISE NOISE 0 0",
             ".control", "set num_threads=1", "option reltol=1e-4 abstol=1e-15",
             "set appendwrite", "set wr_singlescale", "set numdgt=7"]
    for label, device, term, value, _ in [("nominal", None, None, None, None)] + case_list:
        if device is not None:
            lines += alter_lines("xcell", device, term, value)
        for level in levels:
            reach = sweep_reach(level, step)
            lines.append(f"alter vdda = {level:.4f}")
            for state in STATES:
                sign = UPSETTING[state]
                lines += [f"dc VNOISE {-sign * reach:.5f} {sign * reach:.5f} {sign * step:.6f}",
                          f"let held = {HELD[state]}", f"wrdata margin_{label}_{state}.data held", "destroy"]
        if device is not None:
            lines += alter_lines("xcell", device, term, nominal_value(device, term))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def retention_deck(header, netlist, vdd, step=RETENTION_STEP):
    """The nominal cell in each stored state as VDDA falls slowly from vdd to 0 in standby."""
    lines = ["passram error model: the nominal cell's stored states as VDDA falls",
             includes([header, netlist]),
             "XONE BL BLB WL VDDA 0 bitcell", "XZERO BL BLB WL VDDA 0 bitcell", *STANDBY,
             ".nodeset v(xone.q)={vdd} v(xone.qb)=0 v(xzero.q)=0 v(xzero.qb)={vdd}",
             ".control", "set num_threads=1", "option reltol=1e-4 abstol=1e-15",
             f"dc VDDA {vdd:.4f} 0 {-step:.6f}",
             "let held1 = v(xone.q) - v(xone.qb)", "let held0 = v(xzero.qb) - v(xzero.q)",
             "wrdata model_retention.data held1 held0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switched_states(path):
    """How many of the two stored states switch as VDDA falls, from the nominal cell's sweep."""
    vdda, vectors = read_sweep(path)
    if len(vectors) != 2:
        raise ModelError(f"{path}: {len(vectors)} vectors where the two held states were written")
    if np.any(np.diff(vdda) >= 0):
        raise ModelError(f"{path}: VDDA does not fall")
    if min(vectors[0][0], vectors[1][0]) <= 0:
        raise ModelError(f"{path}: the sweep does not start in both stored states")
    return sum(int(np.any(held < SWITCHED_BELOW)) for held in vectors)


def margin_sweeps(path, count, state):
    """The (noise, held) sweeps of one state, one a level, from appended wrdata blocks of the
    swept NOISE and the held difference.

    The state's own noise rises within a sweep, so each fall of it starts the next level's sweep.
    """
    try:
        text = Path(path).read_text(encoding="ascii", errors="replace")
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    if not text.endswith("\n"):
        raise ModelError(f"{path}: the file is empty or its last line is cut off")
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            row = []
        if len(row) != 2 or not all(map(math.isfinite, row)):
            raise ModelError(f"{path}: line {number} is not a sweep point of noise and held: {line.strip()!r}")
        rows.append(row)
    noise, held = UPSETTING[state] * np.array(rows)[:, 0], np.array(rows)[:, 1]
    bounds = [0] + [k for k in range(1, len(noise)) if noise[k] < noise[k - 1]] + [len(noise)]
    if len(bounds) - 1 != count:
        raise ModelError(f"{path}: {len(bounds) - 1} sweeps where {count} levels were swept")
    if min(np.diff(bounds)) < 2:
        raise ModelError(f"{path}: a sweep of a single point")
    return [(noise[start:end], held[start:end]) for start, end in zip(bounds, bounds[1:])]


def hold_margin(noise, held):
    """The noise at which a stored state is lost, where its held difference first falls to zero (V)."""
    noise, held = np.asarray(noise, dtype=float), np.asarray(held, dtype=float)
    if held[0] <= 0:
        raise ModelError("the sweep never finds the state")
    lost = np.nonzero(held <= 0)[0]
    if len(lost) == 0:
        raise ModelError("the state outlives the sweep")
    k = lost[0]
    return float(noise[k - 1] + held[k - 1] / (held[k - 1] - held[k]) * (noise[k] - noise[k - 1]))


def swept_margins(folder, labels, levels):
    """margin[label, state], one value a level, from the sweep files of every case."""
    margins = {}
    for label in labels:
        for state in STATES:
            path = folder / f"margin_{label}_{state}.data"
            values = []
            for level, (noise, held) in zip(levels, margin_sweeps(path, len(levels), state)):
                try:
                    values.append(hold_margin(noise, held))
                except ModelError as error:
                    raise ModelError(f"{path}, VDDA {level * 1e3:.0f} mV: {error}") from None
            margins[label, state] = np.array(values)
    return margins


def check_nominal_margins(levels, margins, resolution=MARGIN_STEP):
    """The nominal cell must hold both states at the top level and have lost them at the bottom.

    Below the nominal cell's merge both states are one, and its margins are zero there to within
    the sweep's resolution.
    """
    for state in STATES:
        nominal = margins["nominal", state]
        if nominal[-1] <= resolution:
            raise ModelError(f"the nominal cell has no margin for state {state} at {levels[-1] * 1e3:.0f} mV")
        if nominal[0] > resolution:
            raise ModelError(f"the nominal cell's margin for state {state} stays positive down to "
                             f"{levels[0] * 1e3:.0f} mV")


def margin_statistics(margins, case_list):
    """Taylor mean, first-order sigma and weighted threshold gradient (f'_k sigma_k) of each
    state's margin at each level, and the correlation of the two states' margins."""
    plus = [(label, sigma) for label, _, term, _, sigma in case_list if term == "delvto" and label.endswith("_p")]
    sigmas = [sigma for _, sigma in plus]
    statistics = {}
    for state in STATES:
        mean, sigma, weighted = [], [], []
        for k in range(len(margins["nominal", state])):
            up = [margins[label, state][k] for label, _ in plus]
            down = [margins[label[:-2] + "_m", state][k] for label, _ in plus]
            level_mean, variance = taylor(margins["nominal", state][k], up, down, sigmas)
            mean.append(level_mean)
            sigma.append(math.sqrt(variance))
            weighted.append((np.array(up) - np.array(down)) / 2)
        statistics[state] = (np.array(mean), np.array(sigma), np.array(weighted))
    spread = statistics["1"][1] * statistics["0"][1]
    if np.any(spread <= 0):
        raise ModelError("a margin has no threshold sensitivity")
    rho = np.clip(np.sum(statistics["1"][2] * statistics["0"][2], axis=1) / spread, -1.0, 1.0)
    return statistics, rho


def both_below(a, b, rho):
    """P(X < a and Y < b) for standard normal X and Y with correlation rho."""
    if rho > 1 - 1e-9:
        return float(norm.cdf(min(a, b)))
    if rho < -1 + 1e-9:
        return float(max(0.0, norm.cdf(a) + norm.cdf(b) - 1))
    spread = math.sqrt(1 - rho ** 2)
    value, _ = quad(lambda x: math.exp(-x * x / 2) * ndtr((b - rho * x) / spread), -math.inf, a,
                    epsabs=0, epsrel=1e-10, limit=200)
    return value / math.sqrt(2 * math.pi)


def either_fails(mu1, sigma1, mu0, sigma0, rho):
    """P(m1 < 0 or m0 < 0) for two Gaussian margins with correlation rho."""
    if sigma1 <= 0 or sigma0 <= 0:
        raise ModelError("a margin has no spread")
    one, zero = -mu1 / sigma1, -mu0 / sigma0
    return float(min(1.0, norm.cdf(one) + norm.cdf(zero) - both_below(one, zero, rho)))


def resolved_line(levels, mean, resolution=MARGIN_STEP):
    """The lowest level from which a state's mean margin stays resolved up to the top, and the
    slope of the straight line through that level and the next (V/V)."""
    resolved = np.asarray(mean) > resolution
    if not resolved[-1]:
        raise ModelError(f"a state has no mean margin at {levels[-1] * 1e3:.0f} mV")
    first = len(levels) - 1
    while first > 0 and resolved[first - 1]:
        first -= 1
    if first == 0:
        raise ModelError(f"a state keeps a mean margin down to {levels[0] * 1e3:.0f} mV")
    if first == len(levels) - 1:
        raise ModelError("a state's mean margin is resolved at the top level alone")
    slope = (mean[first + 1] - mean[first]) / (levels[first + 1] - levels[first])
    if slope <= 0:
        raise ModelError("a state's mean margin falls with VDDA")
    return first, slope


def unfolded(levels, mean, resolution=MARGIN_STEP):
    """A state's mean margin with the levels below the lowest resolved one on its straight line.

    Below the nominal cell's merge its two states are one and the mean margin is zero.
    Interpolating from zero to the first resolved level would overstate the margin in that
    interval, so the line through the two lowest resolved levels is continued below zero.
    """
    first, slope = resolved_line(levels, mean, resolution)
    levels, mean = np.asarray(levels, dtype=float), np.array(mean, dtype=float)
    mean[:first] = mean[first] + slope * (levels[:first] - levels[first])
    return mean


def state_drv(levels, mean, sigma, resolution=MARGIN_STEP):
    """A state's DRV, where its mean margin reaches zero, and its first-order sigma (V)."""
    first, slope = resolved_line(levels, mean, resolution)
    drv = levels[first] - mean[first] / slope
    return drv, float(np.interp(drv, levels, sigma)) / slope


def retention_curve(levels, statistics, rho, step=1e-3):
    """P(a cell loses either state) on a fine VDDA grid, the margins' means, sigmas and correlation
    interpolated between the levels."""
    voltages = np.arange(levels[0], levels[-1] + step / 2, step)
    columns = {}
    for state in STATES:
        mean, sigma, _ = statistics[state]
        columns[state] = (np.interp(voltages, levels, unfolded(levels, mean)), np.interp(voltages, levels, sigma))
    correlation = np.interp(voltages, levels, rho)
    failing = np.array([either_fails(columns["1"][0][k], columns["1"][1][k], columns["0"][0][k],
                                     columns["0"][1][k], correlation[k]) for k in range(len(voltages))])
    return voltages, failing


def drv_moments(voltages, failing):
    """Mean and sigma of the cell's DRV from P(DRV > V) on a grid that spans the whole distribution."""
    voltages, failing = np.asarray(voltages, dtype=float), np.asarray(failing, dtype=float)
    if failing[0] < 1 - 1e-6:
        raise ModelError(f"{1 - failing[0]:.3g} of the cells still hold both states at {voltages[0] * 1e3:.0f} mV")
    if failing[-1] > 1e-6:
        raise ModelError(f"{failing[-1]:.3g} of the cells lose a state at {voltages[-1] * 1e3:.0f} mV")
    start = voltages[0]
    mean = start + np.trapezoid(failing, voltages)
    second = start ** 2 + np.trapezoid(2 * voltages * failing, voltages)
    return float(mean), math.sqrt(max(0.0, second - mean ** 2))


def gaussian_worst(voltages, failing, blocks, cells=BLOCK_CELLS, probability=DRV_WORST_PROBABILITY):
    """VDDA at which an instance of `blocks` blocks loses a cell with the given probability,
    1 - (1 - P(V))^(cells blocks) = probability, or None above the grid."""
    target = -math.expm1(math.log1p(-probability) / (cells * blocks))
    failing = np.asarray(failing, dtype=float)
    above = np.nonzero(failing >= target)[0]
    if len(above) == 0:
        raise ModelError(f"fewer cells than {target:.3g} lose a state at {voltages[0] * 1e3:.0f} mV")
    k = above[-1]
    if k == len(voltages) - 1:
        return None
    logs = np.log(np.maximum(failing[k:k + 2], 1e-300))
    fraction = (logs[0] - math.log(target)) / (logs[0] - logs[1])
    return float(voltages[k] + fraction * (voltages[k + 1] - voltages[k]))


def drv_figures(folder, case_list, levels=DRV_LEVELS):
    """The DRV figures (mV) and the per-level table of the margins and the failure probability."""
    labels = ["nominal"] + [label for label, _, term, *_ in case_list if term == "delvto"]
    margins = swept_margins(folder, labels, levels)
    check_nominal_margins(levels, margins)
    statistics, rho = margin_statistics(margins, case_list)
    figures, columns = retention_figures(levels, statistics, rho)
    figures["drv_nominal_switched"] = switched_states(folder / "model_retention.data")
    return figures, columns


def retention_figures(levels, statistics, rho):
    """Each state's DRV, the cell's DRV and the Gaussian worst cases (mV) from the margins' statistics."""
    figures = {}
    for state in STATES:
        drv, sigma = state_drv(levels, *statistics[state][:2])
        figures[f"drv{state}_mean_mv"] = drv * 1e3
        figures[f"drv{state}_sigma_mv"] = sigma * 1e3
    voltages, failing = retention_curve(levels, statistics, rho)
    figures["drv_mean_mv"], figures["drv_sigma_mv"] = (value * 1e3 for value in drv_moments(voltages, failing))
    for blocks in DRV_BLOCKS:
        worst = gaussian_worst(voltages, failing, blocks)
        if worst is None:
            print(f"model: an instance of {blocks} blocks loses a cell with more than 0.1% probability at "
                  f"{levels[-1] * 1e3:.0f} mV", file=sys.stderr)
        else:
            figures[f"drv_gauss_{blocks}_block{'s' if blocks > 1 else ''}_mv"] = worst * 1e3
    columns = [np.asarray(levels)]
    for state in STATES:
        columns += [unfolded(levels, statistics[state][0]), statistics[state][1]]
    columns += [rho, np.interp(levels, voltages, failing)]
    return figures, columns


# Outputs

def write_table(path, header, columns):
    table = np.column_stack(columns)
    np.savetxt(path, table, fmt="%.6e", header=header)


def main(argv=None):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    printed = {}
    cpu = {"s": 0.0}
    drv_cpu = {"s": 0.0}
    try:
        coefficients = kit_coefficients(models / KIT_MISMATCH)
        text = Path(netlist).read_text()
        cell_devices = devices(text, "bitcell")
        sense_devices = devices(text, "sense_amp")
        cell_cases = cases(cell_devices, coefficients)
        margin_cases = [case for case in cell_cases if case[2] == "delvto"]
        sense_cases = one_sided(cases(sense_devices, coefficients))

        # The N-curve sweeps, the offset search and the whole-macro access run need nothing from
        # the other decks, so each runs beside the chain front -> read -> split while it holds an
        # extra slot (passram/slots.py), and after the chain where none is free. The figures are
        # the same in either order.
        slice_caps = port_capacitance(text, "slice", ("wl15", "sae", "pch_n", "rsel_n", "wsel", "wpulse"))
        state = bit_state_lines((ROOT / "benches" / "stimulus" / "macro_state.sp").read_text())

        def chain():
            front = run(front_deck(header, netlist, slice_caps), folder, "model_front", cpu)
            expect(front, ("clk_wl_ns", "wl_sae_ns", "sae_edge_ps", "wl_edge_ps"), "model_front")
            read = run(read_deck(header, netlist, vdd, state, front["wl_sae_ns"], front["wl_edge_ps"],
                                 front["sae_edge_ps"]), folder, "model_read", cpu)
            expect(read, ("sae_q0_ns", "sae_q1_ns"), "model_read")
            waves = front_waves(folder / FRONT_WAVES, vdd)
            swept = run(split_deck(header, netlist, vdd, state, waves), folder, "model_split", cpu)
            expect(swept, ("split_wl_s",), "model_split")
            return front, read, swept

        def retention():
            try:
                run(retention_deck(header, netlist, vdd), folder, "model_retention", drv_cpu)
                # the margin sweeps append to their files
                for path in folder.glob("margin_*.data"):
                    path.unlink()
                run(margin_deck(header, netlist, noisy_cell(text), margin_cases), folder, "model_margin", drv_cpu)
            finally:
                with CPU_LOCK:
                    cpu["s"] += drv_cpu["s"]

        beside = [lambda: run(sense_deck(header, netlist, vdd, sense_cases), folder, "model_sense", cpu),
                  lambda: run(access_deck(header, netlist, subcircuit_names(text)), folder, "model_access", cpu),
                  lambda: run(ncurve_deck(header, netlist, vdd, cell_cases), folder, "model_ncurve", cpu),
                  retention]
        (front, read, swept), (values, sim, _, _) = side_by_side(chain, beside, pool_folder(folder))

        # cell margins and read current
        cell, curve, voltage, current = cell_statistics(folder, cell_cases, cell_devices, coefficients)
        for figure, (nominal, mean, sigma, sigma_vth) in cell.items():
            printed[f"{figure}_nominal"] = nominal
            printed[f"{figure}_mean"] = mean
            printed[f"{figure}_sigma"] = sigma
            printed[f"{figure}_sigma_vth"] = sigma_vth
        write_table(folder / "model_ncurve.txt",
                    f"read N-curve, QB swept: v (V), i (A); A = {curve.a:.6g} V, B = {curve.b:.6g} V, "
                    f"C = {curve.c:.6g} V", [voltage, current])

        # access steps on the blocks
        sae_q_ns = max(read["sae_q0_ns"], read["sae_q1_ns"])
        access_ns = front["clk_wl_ns"] + front["wl_sae_ns"] + sae_q_ns
        printed.update({"clk_wl_ns": front["clk_wl_ns"], "wl_sae_ns": front["wl_sae_ns"],
                        "sae_q_ns": sae_q_ns, "access_ns": access_ns})

        # sense amplifier offset
        offset_nominal, offset_sigma, offset_sigma_vth = offset_statistics(values, sense_cases)
        printed["offset_nominal_mv"] = offset_nominal
        printed["offset_sigma_mv"] = offset_sigma
        printed["offset_sigma_vth_mv"] = offset_sigma_vth

        # read failure against SAE time
        # mu_split(t) is the swept split of the nominal cell on the extracted bit; the split
        # grows with the cell current, so its sigma is mu_split times sigma/mean of iread
        since_wl, mu_split = read_split(folder / "model_split.data", swept["split_wl_s"])
        relative = cell["iread"][2] / cell["iread"][1]
        bit, array = failure_probability(mu_split, relative * np.abs(mu_split), offset_sigma * 1e-3)
        write_table(folder / "model_pfail.txt", "t from WL15 at 50% (s), P_bit, P_array",
                    [since_wl, bit, array])
        at_sae = front["wl_sae_ns"] * 1e-9
        printed["pfail_bit_at_sae"] = float(np.interp(at_sae, since_wl, bit))
        printed["pfail_array_at_sae"] = float(np.interp(at_sae, since_wl, array))
        printed["split_at_sae_mv"] = float(np.interp(at_sae, since_wl, mu_split)) * 1e3
        reached = time_at_failure(since_wl, array)
        if reached is None:
            print("model: the array's failure probability stays above 1e-9 over the split sweep", file=sys.stderr)
        else:
            printed["sae_time_1e9_ns"] = reached * 1e9

        # whole-macro access on the extracted slice
        expect(sim, ("access_ns", "split_min_mv"), "model_access")
        printed["access_sim_ns"] = sim["access_ns"]
        printed.update({name: value for name, value in sim.items() if name.startswith("sim_")})
        printed["access_error_pct"] = relative_error_pct(access_ns, sim["access_ns"])
        printed["split_sim_mv"] = sim["split_min_mv"]
        printed["split_error_pct"] = relative_error_pct(printed["split_at_sae_mv"], sim["split_min_mv"])

        # data retention of each stored state in standby
        drv, columns = drv_figures(folder, margin_cases)
        printed.update(drv)
        printed["drv_cpu_s"] = drv_cpu["s"]
        write_table(folder / "model_drv.txt",
                    "VDDA (V); mean and sigma of the hold margin of state 1, then of state 0 (V), below the "
                    "lowest resolved level on the line of the two lowest; their correlation; P(either state lost)",
                    columns)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu['s']:.6g}")
        return 1

    printed["cpu_s"] = cpu["s"]
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
