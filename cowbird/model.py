# ------------------------------------------------------------------------
# model.py
# Verilog-A channel model fit and noise check
# ------------------------------------------------------------------------

from __future__ import annotations

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from cowbird import command, noise, rawfile, trim

ROOT         = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "cowbird_channel.va"
NOISE_BENCH  = ROOT / "bench" / "noise.sp"
CHANNEL      = ROOT / "spice" / "cowbird_channel.spice"
OSDI_NAME    = "cowbird_channel.osdi"

VREF               = 0.5
OPEN_LOOP_MIN      = 10.0               # fit where the open-loop gain exceeds 20 dB
NOISE_FIT_HZ       = (0.1, 1e4)
ADMITTANCE_HZ      = (0.1, 1e3)
ADMITTANCE_STOP_HZ = 20.0               # lowest stop of the admittance fit
AC_HZ              = (1e-3, 1e3)        # the lowest point stands for DC
AC_DECADE          = 10
CAPACITANCE_HZ     = (1.0, 1e3)
BRANCHES           = ("slow", "fast")
UNUSED_BRANCH_GOHM = 1000.0             # the module's default

# largest residual that a fit may leave: log gain and phase in rad, log
# power, log conductance, volts, share of the current
OPEN_LOOP_WORST    = 0.35
NOISE_WORST        = 0.2
ADMITTANCE_WORST   = 0.1
SWING_WORST_V      = 0.1
TRIM_WORST         = 0.02
TRIM_CODES         = range(2 ** trim.CODE_BITS)

# control sources set high in each state of the gate runs
STATES = {
    "normal": (),
    "input":  ("vrgn", "vsgp"),
    "output": ("vsgn",),
}

# AC drives of the gate runs: name, driven source, current read and its
# sign, so that each reads as an admittance
DRIVES = (
    ("gp",  "vgp",  "i(vgp)", -1),
    ("gn",  "vgn",  "i(vgn)", -1),
    ("out", "vout", "i(vgn)",  1),
)

# When every DC method fails, ngspice settles the op by a short transient,
# which can leave the fA nodes of the gate network far from DC. Such an op
# counts as a failure.
VALUE_LINE   = re.compile(r"^value\s+(\w+)\s+(\S+)\s*$")
FAILURE_TEXT = re.compile(r"\berrors?\b|aborted|no convergence|singular|timestep too small|"
                          r"check failed|transient op", re.IGNORECASE)
SECTION_RULE = re.compile(r"^\* -+ (.+?)\s*$")


# supplies and code 16, as the benches give them
SUPPLIES = """\
* ---------------------------------------------------------------- supplies, code 16
vdd    vdd   0     {vdd}
vdig   vdig  0     {vdig}
rc0    code0 0     10k
rc1    code1 0     10k
rc2    code2 0     10k
rc3    code3 0     10k
rc4    code4 vdig  10k"""


class ModelError(RuntimeError):
    """A block run or a fit that gives no trustworthy model parameter."""


# ---------------------------------------------------------------- fits

def _checked(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape:
        raise ModelError(f"{name}: axis and data must be 1-D arrays of one length")
    if x.size < 4:
        raise ModelError(f"{name}: {x.size} points are too few to fit")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError(f"{name}: data hold NaN or infinite values")
    return x, y


def _solved(result, name, worst):
    """The fitted parameters, where no residual exceeds `worst`."""
    if not result.success or not np.all(np.isfinite(result.x)):
        raise ModelError(f"{name}: fit did not converge ({result.message})")
    missed = np.max(np.abs(result.fun))
    if missed > worst:
        raise ModelError(f"{name}: fit misses the data by {missed:.3g}, more than {worst:g}")
    return result.x


def fit_open_loop(freq, response):
    """DC gain, GBW and output pole of a complex open-loop response.

    The fit takes the points where the gain exceeds OPEN_LOOP_MIN, and
    matches log magnitude and unwrapped phase of A0 / ((1 + jf/p1)(1 + jf/p2)).
    """
    freq, response = _checked(freq, response, "open loop")
    response = response.astype(complex)
    keep = np.abs(response) > OPEN_LOOP_MIN
    if np.count_nonzero(keep) < 6 or not keep[0]:
        raise ModelError("open loop: too few points above the fit floor")
    last = np.argmin(keep) if not keep.all() else keep.size
    freq, response = freq[:last], response[:last]
    measured = np.concatenate([np.log(np.abs(response)), np.unwrap(np.angle(response))])

    def residual(p):
        log_a0, log_p1, log_p2 = p
        model = np.exp(log_a0) / ((1 + 1j * freq / np.exp(log_p1)) * (1 + 1j * freq / np.exp(log_p2)))
        return np.concatenate([np.log(np.abs(model)), np.unwrap(np.angle(model))]) - measured

    a0 = np.abs(response[0])
    below = np.nonzero(np.abs(response) < a0 / math.sqrt(2))[0]
    p1 = freq[below[0]] if below.size else freq[-1]
    start = [math.log(a0), math.log(p1), math.log(freq[-1])]
    log_a0, log_p1, log_p2 = _solved(optimize.least_squares(residual, start, method="lm"),
                                     "open loop", OPEN_LOOP_WORST)
    a0, p1, p2 = math.exp(log_a0), math.exp(log_p1), math.exp(log_p2)
    if p2 < p1:
        p1, p2 = p2, p1
    return {"a0_db": 20 * math.log10(a0), "gbw_hz": a0 * p1, "pole2_hz": p2}


def fit_input_noise(freq, density, band=NOISE_FIT_HZ):
    """White density, flicker corner and exponent of an input-referred spectrum.

    The power density is taken as S_w (1 + (f_c / f)^alpha) and fitted in
    log over `band`.
    """
    freq, density = _checked(freq, density, "input noise")
    keep = (freq >= band[0]) & (freq <= band[1])
    freq, density = freq[keep], density[keep].astype(float)
    if freq.size < 6 or np.any(density <= 0):
        raise ModelError("input noise: too few positive points in the fit band")
    measured = np.log(density ** 2)

    def residual(p):
        log_white, log_corner, exponent = p
        return 2 * log_white + np.log1p((np.exp(log_corner) / freq) ** exponent) - measured

    start = [math.log(density[-1]), math.log(math.sqrt(freq[0] * freq[-1])), 1.0]
    log_white, log_corner, exponent = _solved(
        optimize.least_squares(residual, start, bounds=([-60, -20, 0.2], [0, 20, 3.0])),
        "input noise", NOISE_WORST)
    return {"white_nv_rthz": math.exp(log_white) * 1e9,
            "flicker_corner_hz": math.exp(log_corner),
            "flicker_exponent": exponent}


def fit_trim(codes, currents_ua):
    """Code-16 current and slope of I = I16 / (1 - slope (code - 16))."""
    codes, currents_ua = _checked(codes, currents_ua, "trim")
    currents_ua = currents_ua.astype(float)
    if np.any(currents_ua <= 0):
        raise ModelError("trim: a current is not positive")

    def current(code, ibias16, slope):
        return ibias16 / (1 - slope * (code - trim.UNTRIMMED_CODE))

    middle = currents_ua[np.argmin(np.abs(codes - trim.UNTRIMMED_CODE))]
    try:
        (ibias16, slope), _ = optimize.curve_fit(current, codes, currents_ua, p0=[middle, 0.0])
    except (RuntimeError, optimize.OptimizeWarning) as error:
        raise ModelError(f"trim: fit did not converge ({error})") from None
    missed = np.max(np.abs(current(codes, ibias16, slope) / currents_ua - 1))
    if missed > TRIM_WORST:
        raise ModelError(f"trim: fit misses a code by {missed:.1%}, more than {TRIM_WORST:.0%}")
    return {"ibias16_ua": ibias16, "trim_slope_pct_per_code": 100 * slope}


def soft_limit(x, low, high, knee):
    """The amplifier's output limit, as the Verilog-A model writes it."""
    def softplus(y):
        return np.maximum(y, 0) + np.log1p(np.exp(-np.abs(y)))
    return x - knee * softplus((x - high) / knee) + knee * softplus((low - x) / knee)


def fit_swing(vin, out, a0_db, rest):
    """Output limits and knee of an open-loop DC sweep about its rest point.

    The linear part is fixed by the open-loop gain, so the sweep's points
    past either rail set the limits and the knee.
    """
    vin, out = _checked(vin, out, "swing")
    out = out.astype(float)
    linear = rest + 10 ** (a0_db / 20) * vin

    def residual(p):
        low, high, log_knee = p
        return soft_limit(linear, low, high, math.exp(log_knee)) - out

    start = [np.min(out), np.max(out), math.log(0.02)]
    low, high, log_knee = _solved(optimize.least_squares(residual, start), "swing", SWING_WORST_V)
    if not low < rest < high:
        raise ModelError(f"swing: rest point {rest:.3g} V lies outside {low:.3g} to {high:.3g} V")
    return {"out_low_v": low, "out_high_v": high, "out_knee_v": math.exp(log_knee)}


def branch_conductance(freq, conductance, branches):
    """Re(Y) of a conductance beside series R-C branches, given as (R, C) pairs."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    real = np.full(omega.shape, float(conductance))
    for resistance, capacitance in branches:
        tau = omega * resistance * capacitance
        real += tau ** 2 / (resistance * (1 + tau ** 2))
    return real


def fit_admittance(freq, admittance, conductance, band=ADMITTANCE_HZ):
    """The fewest series R-C branches, at most two, that follow Re(Y) beside a conductance.

    Returns the branches and the highest frequency fitted. The fit matches
    log Re(Y) over `band` with the DC conductance held, and keeps each
    branch's corner within a decade of the band. The branch with the longer
    time constant comes first, and a branch that is not needed keeps the
    module's default resistance with no capacitance.
    """
    freq, admittance = _checked(freq, admittance, "admittance")
    keep = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    freq, real = freq[keep], np.real(admittance[keep]).astype(float)
    if not conductance > 0 or freq.size == 0 or real[0] <= 0:
        raise ModelError("admittance: no positive conductance at the foot of the band")

    # An R-C network's real part can only rise with frequency. Where the
    # gate network's falls further than the fit may miss, the fit stops, and
    # the model holds its level above. A gate current's input-referred noise
    # falls as 1/f^2, so a stop above ADMITTANCE_STOP_HZ weighs little.
    peak = np.maximum.accumulate(real)
    falling = np.nonzero(real < peak * math.exp(-ADMITTANCE_WORST))[0]
    if falling.size:
        freq, real = freq[:falling[0]], real[:falling[0]]
    if freq.size < 8 or freq[-1] < ADMITTANCE_STOP_HZ:
        raise ModelError(f"admittance: the real part falls from {freq[-1]:.3g} Hz on, below "
                         f"{ADMITTANCE_STOP_HZ:g} Hz")
    measured = np.log(real)

    # each branch as log conductance and log corner frequency
    def pairs(p):
        branches = []
        for n in range(len(p) // 2):
            branch_conductance_s, corner = math.exp(p[2 * n]), math.exp(p[2 * n + 1])
            branches.append((1 / branch_conductance_s,
                             branch_conductance_s / (2 * np.pi * corner)))
        return branches

    def residual(p):
        return np.log(branch_conductance(freq, conductance, pairs(p))) - measured

    # start from corners where the rise passes even shares of its height
    rise = max(np.max(real) - conductance, 1e-3 * conductance)
    share = np.maximum.accumulate(np.clip((real - conductance) / rise, 0, 1))
    share += 1e-9 * np.arange(share.size)
    fitted = []
    if np.max(np.abs(residual([]))) > ADMITTANCE_WORST:
        for count in range(1, len(BRANCHES) + 1):
            levels = (np.arange(count) + 0.5) / count
            start = []
            for level in levels:
                corner = math.exp(np.interp(level, share, np.log(freq)))
                start += [math.log(rise / count), math.log(corner)]
            low = [math.log(1e-18), math.log(band[0] / 10)] * count
            high = [math.log(1e-6), math.log(band[1] * 10)] * count
            start = np.clip(start, np.array(low) + 1e-6, np.array(high) - 1e-6)
            result = optimize.least_squares(residual, start, bounds=(low, high))
            if count < len(BRANCHES) and (not result.success
                                          or np.max(np.abs(result.fun)) > ADMITTANCE_WORST):
                continue
            fitted = pairs(_solved(result, "admittance", ADMITTANCE_WORST))
            break

    fitted.sort(key=lambda pair: -pair[0] * pair[1])
    values = {}
    for n, name in enumerate(BRANCHES):
        resistance, capacitance = fitted[n] if n < len(fitted) else (None, 0.0)
        values[f"r_{name}_branch_gohm"] = UNUSED_BRANCH_GOHM if resistance is None \
            else 1e-9 * resistance
        values[f"c_{name}_branch_ff"] = 1e15 * capacitance
    return values, float(freq[-1])


def capacitance(freq, current, band=CAPACITANCE_HZ):
    """Capacitance from the imaginary part of a current driven by 1 V of AC."""
    freq, current = _checked(freq, current, "capacitance")
    keep = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(keep) < 2:
        raise ModelError("capacitance: no points in the band")
    values = np.abs(np.imag(current[keep])) / (2 * np.pi * freq[keep])
    if np.ptp(values) > 0.05 * np.mean(values):
        raise ModelError(f"capacitance: moves {np.ptp(values) / np.mean(values):.0%} over the band")
    return float(np.mean(values))


# ---------------------------------------------------------------- results

def read_values(log, names):
    """Values echoed as 'value NAME NUMBER', each exactly once."""
    found = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise ModelError(f"value {name} is printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise ModelError(f"value {name} is not a number: {text!r}") from None
        if not math.isfinite(found[name]):
            raise ModelError(f"value {name} is {text}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"no value printed for {', '.join(missing)}")
    return found


def read_plot(folder, name, *vectors):
    try:
        return rawfile.find_plot(rawfile.read(Path(folder) / name), *vectors)
    except rawfile.RawFileError as error:
        raise ModelError(str(error)) from None


# ---------------------------------------------------------------- decks

def bench_section(text, title):
    """Lines under one ruled title of a deck, up to the next title or .control."""
    lines, inside = [], False
    for line in text.splitlines():
        match = SECTION_RULE.match(line)
        if match or line.lower().startswith(".control"):
            if inside:
                break
            inside = bool(match) and match.group(1) == title
            continue
        if inside:
            lines.append(line)
    if not any(line.strip() and not line.startswith("*") for line in lines):
        raise ModelError(f"the noise bench has no section '{title}'")
    return "\n".join(lines).strip("\n")


def amp_deck(header, netlist):
    return f"""\
cowbird OTA and output stage, open loop for the model fit
.include {header}
.include {netlist}
.option gmin=1e-15
.option sparse

{SUPPLIES}
roff   off   0     10k

* ---------------------------------------------------------------- amplifier
xbias  vdd 0 code0 code1 code2 code3 code4 ibiasb  cowbird_bias
vib    ibias ibiasb 0
xota   vdd 0 inp inn o1 out ibias pbias              cowbird_ota
xout   vdd 0 o1 out pbias off                        cowbird_output
cload  out   0     10p
* set to 1 F for the input capacitance, so that o1 holds still as in closed loop
cfreeze o1   0     1e-18

* ---------------------------------------------------------------- input and servo
* out returns to inn through a 1e12 s low-pass, as in the open-loop bench.
* For the swing sweep the servo's gain goes to 0 and vhold holds inn.
vcm    cm    0     dc {VREF} ac 0
vin    inp   cm    dc 0 ac 1
eservo loop  0     out 0 1
vhold  srv   loop  0
rservo srv   inn   1e12
cservo inn   cm    1

.control
set num_threads=1
op
let ibias_ua = 1e6*i(vib)
let offset_uv = 1e6*(v(inn) - v(inp))
let inn_op = v(inn)
set inn_op = "$&inn_op"
echo "value ibias_ua $&ibias_ua"
echo "value offset_uv $&offset_uv"
echo "value out_v $&v(out)"

* open loop
ac dec 10 0.1 10meg
write amp_ac.raw v(out) v(inp) v(cm)
noise v(out) vin dec 10 0.1 100k
setplot noise1
write amp_noise.raw inoise_spectrum

* common-mode gain at the mains frequency
alter @vin[acmag] = 0
alter @vcm[acmag] = 1
ac lin 1 50 50
write amp_cm.raw v(out) v(cm)
alter @vin[acmag] = 1
alter @vcm[acmag] = 0
ac lin 1 50 50
write amp_dm.raw v(out) v(inp) v(cm)

* input capacitance, differential then common mode
alter cfreeze = 1
ac dec 5 1 1k
write amp_cap_diff.raw i(vin)
alter @vin[acmag] = 0
alter @vcm[acmag] = 1
ac dec 5 1 1k
write amp_cap_cm.raw i(vin) i(vcm)

* output swing, loop open
alter eservo gain = 0
alter vhold dc = $inn_op
dc vin -1m 1m 100u
write amp_swing.raw v(out)
.endc

.end
"""


def gate_network(header, netlist):
    return f"""\
.include {header}
.include {netlist}
.option gmin=1e-15
* A shunt on every node helps the op settle the fA nodes inside the network.
* Without it an earlier network failed Newton and gmin stepping at ss and
* 0 C, and the op ended in a transient one. 1e-18 S a node moves the gate
* conductances by under 0.1%.
.option gshunt=1e-18

{SUPPLIES}

* ---------------------------------------------------------------- bias
* A kit pfet diode of the OTA reference's size stands in for the OTA, as in
* the element bench.
xbias  vdd 0 code0 code1 code2 code3 code4 pbias  cowbird_bias
xref   pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6

* ---------------------------------------------------------------- network
vrgp   restore_gp 0 0
vrgn   restore_gn 0 0
vsgp   settle_gp  0 0
vsgn   settle_gn  0 0
vref   vref  0     {VREF}
* Sources hold the inputs, so that the electrode resistance stays out of
* the gates' admittance.
vinp   inp   0     0
vinn   inn   0     0
vgp    gp    0     {VREF} ac 0
vgn    gn    0     {VREF} ac 0
vout   out   0     {VREF} ac 0
xfb    inp inn gp gn out vref restore_gp restore_gn settle_gp settle_gn vdd pbias 0
+      cowbird_feedback"""


def gate_deck(header, netlist, vdig):
    runs = []
    for state, levels in STATES.items():
        runs.append(f"* {state}")
        if levels:
            runs += ["alter vrgn dc = 0", "alter vsgp dc = 0", "alter vsgn dc = 0"]
            runs += [f"alter {source} dc = {vdig:g}" for source in levels]
        for name, driven, current, _ in DRIVES:
            runs += [f"alter @{source}[acmag] = {int(source == driven)}"
                     for _, source, _, _ in DRIVES]
            runs += [f"ac dec {AC_DECADE} {AC_HZ[0]:g} {AC_HZ[1]:g}",
                     f"write gate_{state}_{name}.raw {current}"]
    runs = "\n".join(runs)
    return f"""\
cowbird feedback network elements for the model fit
{gate_network(header, netlist)}

.control
set num_threads=1
op
let leak_gp = -1e15*i(vgp)
let leak_gn = -1e15*i(vgn)
echo "value pbias_v $&v(pbias)"
echo "value leak_gp_fa $&leak_gp"
echo "value leak_gn_fa $&leak_gn"

* admittances in each state, one source driven at a time
{runs}
.endc

.end
"""


def channel_noise_deck(bench, header, netlist):
    """The noise bench with its channel include replaced by the run's cells."""
    include = re.compile(r"^\.include\s+\S*cowbird_channel\.spice\s*$", re.MULTILINE)
    if len(include.findall(bench)) != 1:
        raise ModelError("the noise bench does not include cowbird_channel.spice exactly once")
    cells = f".include {header}\n.include {netlist}\n.include {CHANNEL}"
    return include.sub(lambda _: cells, bench)


def model_network(card):
    """The model's channel: Verilog-A amplifier, gates and bias, kit MIM network."""
    rows = "\n".join(f"xcinp{n} gp inp cowbird_feedback_row\nxcinn{n} gn inn cowbird_feedback_row"
                     for n in range(10))
    return f"""\
* ---------------------------------------------------------------- model
.include {card}
nbias  vdd 0 code0 code1 code2 code3 code4 ibias      bias
namp   gp gn out vref restore_gn ibias vdd 0         amp
ngp    gp vref vref restore_gp restore_gn settle_gp settle_gn gate_gp
ngn    gn out  vref restore_gp restore_gn settle_gp settle_gn gate_gn

* ---------------------------------------------------------------- MIM network
{rows}
xcf    gn out  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfm   gp vref sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
cload  out   0     10p"""


def model_noise_deck(bench, header, netlist, card, osdi):
    sections = "\n\n".join(f"* ---------------------------------------------------------------- {title}\n"
                           + bench_section(bench, title)
                           for title in ("supplies", "code 16, normal state", "electrodes"))
    return f"""\
cowbird channel model input-referred noise
.include {header}
.include {netlist}
.option gmin=1e-15
.option sparse

{sections}

{model_network(card)}

.control
pre_osdi {osdi}
set num_threads=1
op
let gp_mv = 1e3*(v(gp) - v(vref))
let gn_mv = 1e3*(v(gn) - v(vref))
echo "value gp_mv $&gp_mv"
echo "value gn_mv $&gn_mv"
echo "value out_v $&v(out)"
noise v(out,vref) vsig dec 20 0.1 1k
setplot noise1
write model_noise.raw inoise_spectrum

* gain at 10 Hz
ac lin 1 10 10
let gain_error = db((v(out) - v(vref))/(v(sigp) - v(sign))) - 40
echo "value gain_error_db $&gain_error"
.endc

.end
"""


# ---------------------------------------------------------------- card

def write_card(path, corner, amp, gp, gn, bias):
    def card(name, module, values):
        lines = [f".model {name} {module}"]
        width = max(len(key) for key in values)
        lines += [f"+ {key:<{width}} = {value:.6g}" for key, value in values.items()]
        return "\n".join(lines)

    text = f"""\
* ------------------------------------------------------------------------
* cowbird_channel_{corner}.spice
* Fitted model cards of the channel at {corner}
* ------------------------------------------------------------------------
* Every value comes from this corner's block runs. The gate conductances
* are read at {AC_HZ[0]:g} Hz in AC runs of the feedback network, the settle
* paths in their own states, and the gate branches follow the real part of
* each gate's admittance up to {AC_HZ[1]:g} Hz. A branch with no capacitance is
* unused. r_switch and input_range_v keep the module's defaults.

{card("amp", "cowbird_amp", amp)}

{card("gate_gp", "cowbird_gate", gp)}

{card("gate_gn", "cowbird_gate", gn)}

{card("bias", "cowbird_ibias", bias)}
"""
    Path(path).write_text(text)


# ---------------------------------------------------------------- runs

def simulate(folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited with {result.returncode} on {name}, see {name}.log")
    failures = [line for line in log.splitlines() if FAILURE_TEXT.search(line)]
    if failures:
        raise ModelError(f"{name}: ngspice reported: {failures[0].strip()}")
    return log


def compile_model(folder):
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on PATH")
    osdi = Path(folder) / OSDI_NAME
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed on {MODEL_SOURCE.name}: {result.stderr.strip()[-300:]}")
    return osdi


def integrated_uvrms(folder, name):
    plot = read_plot(folder, name, "frequency", noise.VECTOR)
    try:
        return 1e6 * noise.integrate(plot.real("frequency"), plot.real(noise.VECTOR),
                                     noise.BAND_LOW_HZ, noise.BAND_HIGH_HZ)
    except noise.NoiseError as error:
        raise ModelError(f"{name}: {error}") from None


def fit_amplifier(folder, log):
    values = read_values(log, ["ibias_ua", "offset_uv", "out_v"])
    ac = read_plot(folder, "amp_ac.raw", "frequency", "v(out)", "v(inp)", "v(cm)")
    response = ac["v(out)"] / (ac["v(inp)"] - ac["v(cm)"])
    fitted = fit_open_loop(ac.real("frequency"), response)

    spectrum = read_plot(folder, "amp_noise.raw", "frequency", noise.VECTOR)
    fitted |= fit_input_noise(spectrum.real("frequency"), spectrum.real(noise.VECTOR))

    # in the common-mode run vin carries inp's current alone
    differential = read_plot(folder, "amp_cap_diff.raw", "frequency", "i(vin)")
    common = read_plot(folder, "amp_cap_cm.raw", "frequency", "i(vin)", "i(vcm)")
    freq = common.real("frequency")
    positive = capacitance(freq, common["i(vin)"])
    negative = capacitance(freq, common["i(vcm)"]) - positive
    fitted["c_cm_p_pf"] = 1e12 * positive
    fitted["c_cm_n_pf"] = 1e12 * negative
    fitted["c_diff_pf"] = 1e12 * (capacitance(differential.real("frequency"),
                                              differential["i(vin)"]) - positive)

    # common-mode gain against differential gain at the mains frequency
    common = read_plot(folder, "amp_cm.raw", "v(out)", "v(cm)")
    differential = read_plot(folder, "amp_dm.raw", "v(out)", "v(inp)", "v(cm)")
    ratio = (common["v(out)"] / common["v(cm)"]) \
        / (differential["v(out)"] / (differential["v(inp)"] - differential["v(cm)"]))
    if ratio.size != 1 or not np.isfinite(ratio[0]):
        raise ModelError("common-mode run gives no single ratio at 50 Hz")
    fitted["cm_ratio_ppm"] = 1e6 * float(np.real(ratio[0]))

    swing = read_plot(folder, "amp_swing.raw", "v(v-sweep)", "v(out)")
    fitted |= fit_swing(swing.real("v(v-sweep)"), swing.real("v(out)"), fitted["a0_db"],
                        values["out_v"])
    fitted["offset_uv"] = values["offset_uv"]
    fitted["ibias_ua"] = values["ibias_ua"]
    if not 0.2 < values["ibias_ua"] < 5:
        raise ModelError(f"amplifier bias reads {values['ibias_ua']:.4g} uA")
    return fitted


def read_admittance(folder, stem, current, sign):
    """Frequency and admittance of one AC run of the gate deck."""
    plot = read_plot(folder, f"{stem}.raw", "frequency", current)
    freq = plot.real("frequency")
    ends = np.array([freq[0], freq[-1]]) if freq.size >= 2 else np.array([np.nan, np.nan])
    if not np.allclose(ends, AC_HZ, rtol=1e-6, atol=0):
        raise ModelError(f"{stem}.raw runs from {freq[0]:g} to {freq[-1]:g} Hz, "
                         f"not {AC_HZ[0]:g} to {AC_HZ[1]:g} Hz")
    return freq, sign * plot[current]


def fit_gates(folder, log):
    leak = read_values(log, ["leak_gp_fa", "leak_gn_fa"])
    runs, conductance = {}, {}
    for state in STATES:
        for name, _, current, sign in DRIVES:
            runs[state, name] = read_admittance(folder, f"gate_{state}_{name}", current, sign)
            conductance[state, name] = float(runs[state, name][1][0].real)

    gates, tops = {}, {}
    for gate in ("gp", "gn"):
        # gp's outer terminal is vref, so all of its conductance is the pseudo-resistance
        if gate == "gp":
            paths = {
                "pseudo":        conductance["normal", "gp"],
                "input settle":  conductance["input", "gp"] - conductance["normal", "gp"],
                "output settle": conductance["output", "gp"] - conductance["normal", "gp"],
            }
        else:
            paths = {
                "pseudo":        conductance["normal", "out"],
                "shunt":         conductance["normal", "gn"] - conductance["normal", "out"],
                "input settle":  conductance["input", "gn"] - conductance["normal", "gn"],
                "output settle": conductance["output", "out"] - conductance["normal", "out"],
            }
        for path, value in paths.items():
            if value <= 0:
                raise ModelError(f"{gate} {path} conductance {value:.3g} S is not positive")

        try:
            branches, tops[gate] = fit_admittance(*runs["normal", gate],
                                                  conductance["normal", gate])
        except ModelError as error:
            raise ModelError(f"{gate} {error}") from None

        gates[gate] = {"r_pseudo_gohm": 1e-9 / paths["pseudo"]}
        if "shunt" in paths:
            gates[gate]["g_shunt_ps"] = 1e12 * paths["shunt"]
        gates[gate] |= branches
        gates[gate] |= {
            "i_leak_fa":            leak[f"leak_{gate}_fa"],
            "r_input_settle_gohm":  1e-9 / paths["input settle"],
            "r_output_settle_gohm": 1e-9 / paths["output settle"],
        }
    return gates, tops


def gate_conductance(values, freq_hz):
    """Re(Y) of a fitted gate element in the normal state, in S."""
    conductance = 1e-9 / values["r_pseudo_gohm"] + 1e-12 * values.get("g_shunt_ps", 0.0)
    branches = [(1e9 * values[f"r_{name}_branch_gohm"], 1e-15 * values[f"c_{name}_branch_ff"])
                for name in BRANCHES]
    return float(branch_conductance([freq_hz], conductance, branches)[0])


def run():
    header, netlist, folder, vdd, temp, vdig = command.corner(ModelError)
    header, netlist, folder = header.resolve(), netlist.resolve(), folder.resolve()
    corner = command.environment("SIGNOFF_CORNER", ModelError)
    for path in (NOISE_BENCH, CHANNEL, MODEL_SOURCE):
        if not path.is_file():
            raise ModelError(f"missing file {path}")
    bench = NOISE_BENCH.read_text()

    # amplifier
    log = simulate(folder, "model_amp", amp_deck(header, netlist))
    amp = fit_amplifier(folder, log)

    # gate elements
    log = simulate(folder, "model_gate", gate_deck(header, netlist, vdig))
    gates, tops = fit_gates(folder, log)

    # bias against the trim code
    points = [(f"c{code}", code, vdd, temp) for code in TRIM_CODES]
    try:
        currents = trim.simulate(folder, "model_trim", str(header), str(netlist),
                                 trim.probe_device(), vdig, points)
    except trim.TrimError as error:
        raise ModelError(f"trim sweep: {error}") from None
    bias = fit_trim(list(TRIM_CODES), [currents[f"c{code}"] for code in TRIM_CODES])

    # card
    card = folder / f"cowbird_channel_{corner}.spice"
    amp_card = {key: amp[key] for key in (
        "a0_db", "gbw_hz", "pole2_hz", "c_diff_pf", "c_cm_p_pf", "c_cm_n_pf", "cm_ratio_ppm",
        "white_nv_rthz", "flicker_corner_hz", "flicker_exponent", "offset_uv",
        "out_low_v", "out_high_v", "out_knee_v", "ibias_ua")}
    write_card(card, corner, amp_card, gates["gp"], gates["gn"], bias)
    osdi = compile_model(folder)

    # transistor channel and model noise
    simulate(folder / "channel", "noise", channel_noise_deck(bench, header, netlist))
    try:
        transistor = noise.total_input_noise(folder / "channel", temp)
    except (noise.NoiseError, rawfile.RawFileError) as error:
        raise ModelError(f"transistor noise: {error}") from None
    log = simulate(folder, "model_noise", model_noise_deck(bench, header, netlist, card, osdi))
    checks = read_values(log, ["gp_mv", "gn_mv", "out_v", "gain_error_db"])
    if abs(checks["gp_mv"]) > 2 or abs(checks["gn_mv"]) > 2:
        raise ModelError(f"model gates sit {checks['gp_mv']:.3g} and {checks['gn_mv']:.3g} mV "
                         f"from vref")
    model = integrated_uvrms(folder, "model_noise.raw")

    # Re(Y) of each gate at the frequency where the noise bench prints it
    total = transistor.total_uvrms
    model_g = {gate: 1e12 * gate_conductance(gates[gate], noise.CONDUCTANCE_HZ)
               for gate in ("gp", "gn")}
    figures = [
        ("noise_error_pct",                  100 * abs(model - total) / total),
        ("model_noise_uvrms",                model),
        ("transistor_noise_uvrms",           total),
        ("transistor_amplifier_noise_uvrms", transistor.amplifier_uvrms),
        ("transistor_gate_noise_uvrms",      transistor.gate_uvrms),
        ("transistor_g_gp_ps",               transistor.g_gp_ps),
        ("transistor_g_gn_ps",               transistor.g_gn_ps),
        ("model_g_gp_ps",                    model_g["gp"]),
        ("model_g_gn_ps",                    model_g["gn"]),
        ("admittance_fit_top_gp_hz",         tops["gp"]),
        ("admittance_fit_top_gn_hz",         tops["gn"]),
        ("gain_error_db",                    checks["gain_error_db"]),
    ]
    figures += [(key, value) for key, value in amp_card.items()]
    for gate in ("gp", "gn"):
        for key, value in gates[gate].items():
            quantity, unit = key.rsplit("_", 1)
            figures.append((f"{quantity}_{gate}_{unit}", value))
    figures += list(bias.items())
    return figures


def finite_run():
    figures = run()
    for name, value in figures:
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
    return figures


def main():
    return command.main("model", finite_run, (ModelError, trim.TrimError, OSError, ValueError),
                        number_format=".6g")


if __name__ == "__main__":
    sys.exit(main())
