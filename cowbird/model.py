# ------------------------------------------------------------------------
# model.py
# Verilog-A channel model fit and noise check
# ------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from cowbird import noise, rawfile, trim

ROOT         = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "cowbird_channel.va"
NOISE_BENCH  = ROOT / "bench" / "noise.sp"
CHANNEL      = ROOT / "spice" / "cowbird_channel.spice"
OSDI_NAME    = "cowbird_channel.osdi"

BOLTZMANN       = 1.380649e-23
KELVIN          = 273.15
VREF            = 0.5
SWEEP_MV        = 10
SWEEP_STEP_MV   = 2
OPEN_LOOP_MIN   = 10.0                 # fit where the open-loop gain exceeds 20 dB
NOISE_FIT_HZ    = (0.1, 1e4)
ELEMENT_FIT_HZ  = (0.1, 10.0)
CAPACITANCE_HZ  = (1.0, 1e3)

# largest residual that a fit may leave: log gain and phase in rad, log
# power, volts, share of the current
OPEN_LOOP_WORST = 0.35
NOISE_WORST     = 0.2
ELEMENT_WORST   = 0.7
SWING_WORST_V   = 0.1
TRIM_WORST      = 0.02
TRIM_CODES      = range(2 ** trim.CODE_BITS)

# control sources set high in each state of the sweeps
STATES = {
    "normal": (),
    "input":  ("vrgn", "vsgp"),
    "output": ("vsgn",),
}

VALUE_LINE   = re.compile(r"^value\s+(\w+)\s+(\S+)\s*$")
FAILURE_TEXT = re.compile(r"\berrors?\b|aborted|no convergence|singular|timestep too small|"
                          r"check failed", re.IGNORECASE)
SECTION_RULE = re.compile(r"^\* -+ (.+?)\s*$")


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


def fit_element(volts, amps):
    """Small-signal conductance and offset current of an element swept about 0 V.

    A cubic takes up the curvature, so the slope at 0 V stands alone.
    """
    volts, amps = _checked(volts, amps, "element sweep")
    amps = amps.astype(float)
    scale = max(np.max(np.abs(amps)), 1e-30)
    span = np.max(np.abs(volts))

    def current(v, offset, slope, square, cube):
        return offset + slope * v + square * v ** 2 + cube * v ** 3

    guess = np.polyfit(volts, amps / scale, 1)
    try:
        (offset, slope, _, _), _ = optimize.curve_fit(
            current, volts / span, amps / scale, p0=[guess[1], guess[0] * span, 0.0, 0.0])
    except RuntimeError as error:
        raise ModelError(f"element sweep: fit did not converge ({error})") from None
    return slope * scale / span, offset * scale


def fit_noise_conductance(freq, density, temp_c, band=ELEMENT_FIT_HZ):
    """White noise current of an element as a conductance, 4kTg.

    Above a few Hz the noise current rises about as f^2, so
    S_i = 4kTg (1 + (f / f_k)^2) is fitted and g alone is kept.
    """
    freq, density = _checked(freq, density, "element noise")
    keep = (freq >= band[0]) & (freq <= band[1])
    freq, density = freq[keep], density[keep].astype(float)
    if freq.size < 4 or np.any(density <= 0):
        raise ModelError("element noise: too few positive points in the fit band")
    kt4 = 4 * BOLTZMANN * (temp_c + KELVIN)
    measured = np.log(density ** 2 / kt4)

    def residual(p):
        log_g, log_knee = p
        return log_g + np.log1p((freq / np.exp(log_knee)) ** 2) - measured

    start = [measured[0], math.log(freq[-1])]
    log_g, _ = _solved(optimize.least_squares(residual, start), "element noise", ELEMENT_WORST)
    return math.exp(log_g)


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


def read_sweep(folder, stem, node, source):
    """Element current (out of the node) against the node's offset from vref.

    Each sweep runs outward from vref in two halves.
    """
    halves = [read_plot(folder, f"{stem}_{side}.raw", node, source) for side in ("down", "up")]
    volts = np.concatenate([halves[0].real(node)[::-1], halves[1].real(node)[1:]]) - VREF
    amps = -np.concatenate([halves[0].real(source)[::-1], halves[1].real(source)[1:]])
    expected = 2 * SWEEP_MV // SWEEP_STEP_MV + 1
    if volts.size != expected or abs(volts[0] + SWEEP_MV * 1e-3) > 1e-6 \
            or abs(volts[-1] - SWEEP_MV * 1e-3) > 1e-6:
        raise ModelError(f"{stem}: sweep has {volts.size} points from {volts[0]:g} to "
                         f"{volts[-1]:g} V, not {expected} over +-{SWEEP_MV} mV")
    return volts, amps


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


def sweep_lines(source, stem, node, current):
    end, step = SWEEP_MV * 1e-3, SWEEP_STEP_MV * 1e-3
    return [
        f"dc {source} {VREF} {VREF - end:g} {-step:g}",
        f"write {stem}_down.raw {node} {current}",
        f"dc {source} {VREF} {VREF + end:g} {step:g}",
        f"write {stem}_up.raw {node} {current}",
    ]


def amp_deck(header, netlist):
    return f"""\
cowbird OTA and output stage, open loop for the model fit
.include {header}
.include {netlist}
.option gmin=1e-15
.option sparse

* ---------------------------------------------------------------- supplies, code 16
vdd    vdd   0     {{vdd}}
vdig   vdig  0     {{vdig}}
rc0    code0 0     10k
rc1    code1 0     10k
rc2    code2 0     10k
rc3    code3 0     10k
rc4    code4 vdig  10k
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


def gate_network(header, netlist, sparse):
    solver = "\n.option sparse" if sparse else ""
    return f"""\
.include {header}
.include {netlist}
.option gmin=1e-15{solver}

* ---------------------------------------------------------------- supplies, code 16
vdd    vdd   0     {{vdd}}
vdig   vdig  0     {{vdig}}
rc0    code0 0     10k
rc1    code1 0     10k
rc2    code2 0     10k
rc3    code3 0     10k
rc4    code4 vdig  10k

* ---------------------------------------------------------------- bias
* A kit pfet diode of the OTA reference's size stands in for the OTA, as in
* the element bench. With the OTA itself every sweep point needs gmin stepping.
xbias  vdd 0 code0 code1 code2 code3 code4 pbias  cowbird_bias
xref   pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6

* ---------------------------------------------------------------- network
vrgp   restore_gp 0 0
vrgn   restore_gn 0 0
vsgp   settle_gp  0 0
vsgn   settle_gn  0 0
vref   vref  0     {VREF}
rinp   inp   0     51k
rinn   inn   0     51k
vgp    gp    0     {VREF} ac 1
vgn    gn    0     {VREF} ac 1
vout   out   0     {VREF}
xfb    inp inn gp gn out vref restore_gp restore_gn settle_gp settle_gn vdd pbias 0
+      cowbird_feedback"""


def gate_deck(header, netlist, replicas, vdig):
    sweeps = []
    for state, levels in STATES.items():
        if levels:
            sweeps.append(f"* {state} settle")
            sweeps += ["alter vrgn dc = 0", "alter vsgp dc = 0", "alter vsgn dc = 0"]
            sweeps += [f"alter {source} dc = {vdig:g}" for source in levels]
        sweeps += sweep_lines("vgp", f"gate_{state}_gp", "v(gp)", "i(vgp)")
        sweeps += sweep_lines("vgn", f"gate_{state}_gn", "v(gn)", "i(vgn)")
        sweeps += sweep_lines("vout", f"gate_{state}_out", "v(out)", "i(vgn)")
    sweeps = "\n".join(sweeps)
    return f"""\
cowbird feedback network elements for the model fit
{gate_network(header, netlist, sparse=False)}

* ---------------------------------------------------------------- junction replicas
{replicas}

.control
set num_threads=1
op
echo "value pbias_v $&v(pbias)"

* junction conductance at each gate
dc vrep -1m 1m 2m
let g_gp = 1e12*(i(vrepp)[1] - i(vrepp)[0])/2e-3
let g_gn = 1e12*(i(vrepn)[1] - i(vrepn)[0])/2e-3
echo "value g_junction_gp_ps $&g_gp"
echo "value g_junction_gn_ps $&g_gn"

* sweeps outward from vref, each point from its neighbour
{sweeps}
.endc

.end
"""


def gate_noise_deck(header, netlist):
    return f"""\
cowbird feedback network element noise for the model fit
{gate_network(header, netlist, sparse=True)}

* ---------------------------------------------------------------- noise current sense
* 1 V per pA of the current through each gate's source. These stay out of
* the sweep deck, where their 1e12 gain stalls Newton at every point.
hgp    sensegp 0   vgp 1e12
hgn    sensegn 0   vgn 1e12

.control
set num_threads=1
op
noise v(sensegp) vgp dec 5 0.1 10
setplot noise1
write gate_gp_noise.raw onoise_spectrum
noise v(sensegn) vgn dec 5 0.1 10
setplot noise3
write gate_gn_noise.raw onoise_spectrum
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
* Every value comes from this corner's block runs. The settle resistances
* are the DC slopes of the settle paths in their own states. r_switch and
* input_range_v keep the module's defaults.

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


def fit_gates(folder, log, temp_c):
    junction = read_values(log, ["g_junction_gp_ps", "g_junction_gn_ps"])
    slope, leak = {}, {}
    for state in STATES:
        for node, source in (("gp", "i(vgp)"), ("gn", "i(vgn)"), ("out", "i(vgn)")):
            volts, amps = read_sweep(folder, f"gate_{state}_{node}", f"v({node})", source)
            slope[state, node], leak[state, node] = fit_element(volts, amps)
            # gn's element current falls as out rises
            if node == "out":
                slope[state, node] = -slope[state, node]

    gates = {}
    for gate in ("gp", "gn"):
        spectrum = read_plot(folder, f"gate_{gate}_noise.raw", "frequency", "onoise_spectrum")
        g_noise = fit_noise_conductance(spectrum.real("frequency"),
                                        1e-12 * spectrum.real("onoise_spectrum"), temp_c)
        g_junction = junction[f"g_junction_{gate}_ps"] * 1e-12

        # gp's outer terminal is vref, so all of its slope beside the
        # junctions is the pseudo-resistance
        if gate == "gp":
            paths = {
                "junction":      g_junction,
                "pseudo":        slope["normal", "gp"] - g_junction,
                "input settle":  slope["input", "gp"] - slope["normal", "gp"],
                "output settle": slope["output", "gp"] - slope["normal", "gp"],
            }
        else:
            paths = {
                "junction":      g_junction,
                "pseudo":        slope["normal", "out"],
                "shunt":         slope["normal", "gn"] - slope["normal", "out"] - g_junction,
                "input settle":  slope["input", "gn"] - slope["normal", "gn"],
                "output settle": slope["output", "out"] - slope["normal", "out"],
            }
        for path, value in paths.items():
            if value <= 0:
                raise ModelError(f"{gate} {path} conductance {value:.3g} S is not positive")

        gates[gate] = {"r_pseudo_gohm": 1e-9 / paths["pseudo"]}
        if "shunt" in paths:
            gates[gate]["g_shunt_ps"] = 1e12 * paths["shunt"]
        gates[gate] |= {
            "g_junction_ps":        1e12 * g_junction,
            "g_noise_ps":           1e12 * g_noise,
            "i_leak_fa":            1e15 * leak["normal", gate],
            "r_input_settle_gohm":  1e-9 / paths["input settle"],
            "r_output_settle_gohm": 1e-9 / paths["output settle"],
        }
    return gates


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; run this through signoff")
    return value


def run():
    header  = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder  = Path(environment("SIGNOFF_DIR")).resolve()
    corner  = environment("SIGNOFF_CORNER")
    for path in (header, netlist, NOISE_BENCH, CHANNEL, MODEL_SOURCE):
        if not path.is_file():
            raise ModelError(f"missing file {path}")
    try:
        vdd  = float(environment("SIGNOFF_VDD"))
        temp = float(environment("SIGNOFF_TEMP"))
        vdig = float(environment("SIGNOFF_VDIG"))
    except ValueError as error:
        raise ModelError(f"unreadable corner setting: {error}") from None
    bench = NOISE_BENCH.read_text()

    # amplifier
    log = simulate(folder, "model_amp", amp_deck(header, netlist))
    amp = fit_amplifier(folder, log)

    # gate elements
    replicas = bench_section(bench, "junction replicas")
    log = simulate(folder, "model_gate", gate_deck(header, netlist, replicas, vdig))
    simulate(folder, "model_gate_noise", gate_noise_deck(header, netlist))
    gates = fit_gates(folder, log, temp)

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
    transistor = integrated_uvrms(folder / "channel", noise.RAW_NAME)
    log = simulate(folder, "model_noise", model_noise_deck(bench, header, netlist, card, osdi))
    checks = read_values(log, ["gp_mv", "gn_mv", "out_v", "gain_error_db"])
    if abs(checks["gp_mv"]) > 2 or abs(checks["gn_mv"]) > 2:
        raise ModelError(f"model gates sit {checks['gp_mv']:.3g} and {checks['gn_mv']:.3g} mV "
                         f"from vref")
    model = integrated_uvrms(folder, "model_noise.raw")

    figures = [
        ("noise_error_pct",        100 * abs(model - transistor) / transistor),
        ("model_noise_uvrms",      model),
        ("transistor_noise_uvrms", transistor),
        ("gain_error_db",          checks["gain_error_db"]),
    ]
    figures += [(key, value) for key, value in amp_card.items()]
    for gate in ("gp", "gn"):
        for key, value in gates[gate].items():
            quantity, unit = key.rsplit("_", 1)
            figures.append((f"{quantity}_{gate}_{unit}", value))
    figures += list(bias.items())
    return figures


def main():
    try:
        figures = run()
    except (ModelError, trim.TrimError, OSError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"model failed: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
