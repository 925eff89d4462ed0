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

from cowbird import command, ngspice, noise, rawfile, trim

ROOT         = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "cowbird_channel.va"
NOISE_BENCH  = ROOT / "bench" / "noise.sp"
MODEL_NOISE  = ROOT / "bench" / "model_noise.sp"
CHANNEL      = ROOT / "spice" / "cowbird_channel.spice"
OSDI_NAME    = "cowbird_channel.osdi"

OPEN_LOOP_MIN      = 10.0               # fit where the open-loop gain exceeds 20 dB
NOISE_FIT_HZ       = (0.1, 1e4)
CAPACITANCE_HZ     = (1.0, 1e3)
GATE_MV_LIMIT      = 2.0
GATE_SHARE_SLACK   = 1e-4               # gate part over the whole model .noise, raw file rounding

# largest residual that a fit may leave: log gain and phase in rad, log
# power, volts, share of the current
OPEN_LOOP_WORST    = 0.35
NOISE_WORST        = 0.2
SWING_WORST_V      = 0.1
TRIM_WORST         = 0.02
TRIM_CODES         = range(2 ** trim.CODE_BITS)

# DC conductances of the gate deck, in pS: state, then the terminal that
# moves (out for the element between gn and out)
GATE_VALUES = (
    "g_normal_gp_ps",  "g_normal_gn_ps", "g_normal_out_ps",
    "g_input_gp_ps",   "g_input_gn_ps",
    "g_output_gp_ps",  "g_output_out_ps",
)

VALUE_LINE   = re.compile(r"^value\s+(\w+)\s+(\S+)\s*$")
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
        raise ModelError(f"the deck has no section '{title}'")
    return "\n".join(lines).strip("\n")


def channel_noise_deck(bench, header, netlist):
    """The noise bench with its channel include replaced by the run's cells."""
    include = re.compile(r"^\.include\s+\S*cowbird_channel\.spice\s*$", re.MULTILINE)
    if len(include.findall(bench)) != 1:
        raise ModelError("the noise bench does not include cowbird_channel.spice exactly once")
    cells = f".include {header}\n.include {netlist}\n.include {CHANNEL}"
    return include.sub(lambda _: cells, bench)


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
* are slopes of DC currents in the feedback network, the settle paths in
* their own states, so each gate element carries 4kT times its DC
* conductance and no branch. r_switch and input_range_v keep the module's
* defaults.

{card("amp", "cowbird_amp", amp)}

{card("gate_gp", "cowbird_gate", gp)}

{card("gate_gn", "cowbird_gate", gn)}

{card("bias", "cowbird_ibias", bias)}
"""
    Path(path).write_text(text)


# ---------------------------------------------------------------- runs

def simulate(folder, name, text):
    try:
        return ngspice.run(folder, name, text)
    except ngspice.NgspiceError as error:
        raise ModelError(str(error)) from None


def bench_deck(name, header, netlist, values):
    try:
        return ngspice.bench_deck(name, header, netlist, values)
    except ngspice.NgspiceError as error:
        raise ModelError(str(error)) from None


def compile_model(folder):
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on PATH")
    osdi = Path(folder) / OSDI_NAME
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed on {MODEL_SOURCE.name}: {result.stderr.strip()[-300:]}")
    return osdi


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


def fit_gates(values):
    """Gate element cards from the DC conductances of the gate deck.

    gp's outer terminal is vref, so all of its conductance is the
    pseudo-resistance. At gn the element to out is the pseudo-resistance and
    the rest of the gate's conductance is a shunt to vref.
    """
    siemens = {name: 1e-12 * values[name] for name in GATE_VALUES}
    paths = {
        "gp": {
            "pseudo":        siemens["g_normal_gp_ps"],
            "input settle":  siemens["g_input_gp_ps"] - siemens["g_normal_gp_ps"],
            "output settle": siemens["g_output_gp_ps"] - siemens["g_normal_gp_ps"],
        },
        "gn": {
            "pseudo":        siemens["g_normal_out_ps"],
            "shunt":         siemens["g_normal_gn_ps"] - siemens["g_normal_out_ps"],
            "input settle":  siemens["g_input_gn_ps"] - siemens["g_normal_gn_ps"],
            "output settle": siemens["g_output_out_ps"] - siemens["g_normal_out_ps"],
        },
    }
    gates = {}
    for gate, conductances in paths.items():
        for path, value in conductances.items():
            if not value > 0:
                raise ModelError(f"{gate} {path} conductance {value:.3g} S is not positive")
        gates[gate] = {"r_pseudo_gohm": 1e-9 / conductances["pseudo"]}
        if "shunt" in conductances:
            gates[gate]["g_shunt_ps"] = 1e12 * conductances["shunt"]
        gates[gate] |= {
            "i_leak_fa":            values[f"leak_{gate}_fa"],
            "r_input_settle_gohm":  1e-9 / conductances["input settle"],
            "r_output_settle_gohm": 1e-9 / conductances["output settle"],
        }
    return gates


def gate_conductance(card):
    """Conductance of a gate element in the normal state, in S."""
    return 1e-9 / card["r_pseudo_gohm"] + 1e-12 * card.get("g_shunt_ps", 0.0)


def model_input_noise(folder, gates, temp):
    """Total, amplifier and gate parts of the model's input noise.

    The gate elements' noise is 4kT G through each gate's transfer, and the
    amplifier part is what the model's .noise holds beyond it.
    """
    spectrum = read_plot(folder, "model_noise.raw", "frequency", noise.VECTOR)
    transfers = read_plot(folder, "model_gate.raw", "frequency", "z_gp", "z_gn")
    freq = spectrum.real("frequency")
    if transfers.real("frequency").shape != freq.shape \
            or not np.allclose(transfers.real("frequency"), freq, rtol=1e-9, atol=0):
        raise ModelError("model_gate.raw and model_noise.raw do not share one frequency grid")
    try:
        conductance = {gate: np.full(freq.shape, gate_conductance(gates[gate]), dtype=complex)
                       for gate in noise.GATES}
        transfer = {gate: transfers[f"z_{gate}"] for gate in noise.GATES}
        gate_power = sum(noise.gate_noise_power(conductance[gate], transfer[gate], temp)
                         for gate in noise.GATES)
        total_power = spectrum.real(noise.VECTOR) ** 2
        band = (freq >= noise.BAND_LOW_HZ) & (freq <= noise.BAND_HIGH_HZ)
        excess = np.max((gate_power - total_power)[band] / total_power[band])
        if excess > GATE_SHARE_SLACK:
            raise ModelError(f"the model's gate noise exceeds its whole .noise by {excess:.2%}")
        amplifier = np.sqrt(np.maximum(total_power - gate_power, 0.0))
        return noise.combine(freq, amplifier, conductance, transfer, temp)
    except noise.NoiseError as error:
        raise ModelError(f"model noise: {error}") from None


def run():
    header, netlist, folder, vdd, temp, vdig = command.corner(ModelError)
    header, netlist, folder = header.resolve(), netlist.resolve(), folder.resolve()
    corner = command.environment("SIGNOFF_CORNER", ModelError)
    for path in (NOISE_BENCH, CHANNEL, MODEL_SOURCE):
        if not path.is_file():
            raise ModelError(f"missing file {path}")
    supplies = {"vdd": f"{vdd:g}", "vdig": f"{vdig:g}"}

    # amplifier
    log = simulate(folder, "model_amp", bench_deck("model_amp.sp", header, netlist, supplies))
    amp = fit_amplifier(folder, log)

    # gate elements
    log = simulate(folder, "model_gate", bench_deck("model_gate.sp", header, netlist, supplies))
    gates = fit_gates(read_values(log, ["leak_gp_fa", "leak_gn_fa", *GATE_VALUES]))

    # bias against the trim code
    points = [(f"c{code}", code, vdd, temp) for code in TRIM_CODES]
    try:
        currents = trim.simulate(folder, "model_trim", str(header), str(netlist),
                                 trim.probe_device(), vdig, points)
    except (trim.TrimError, ngspice.NgspiceError) as error:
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

    # reference: transistor .noise plus 4kT Re(Y) of each gate network
    simulate(folder / "channel", "noise", channel_noise_deck(NOISE_BENCH.read_text(),
                                                             header, netlist))
    try:
        reference = noise.total_input_noise(folder / "channel", temp)
    except (noise.NoiseError, rawfile.RawFileError) as error:
        raise ModelError(f"reference noise: {error}") from None

    # model
    log = simulate(folder, "model_noise",
                   bench_deck("model_noise.sp", header, netlist,
                              supplies | {"card": card, "osdi": osdi}))
    checks = read_values(log, ["gp_mv", "gn_mv", "out_v", "gain_error_db"])
    if abs(checks["gp_mv"]) > GATE_MV_LIMIT or abs(checks["gn_mv"]) > GATE_MV_LIMIT:
        raise ModelError(f"model gates sit {checks['gp_mv']:.3g} and {checks['gn_mv']:.3g} mV "
                         f"from vref")
    model = model_input_noise(folder, gates, temp)

    def error_pct(value, against):
        return 100 * abs(value - against) / against

    print("model noise against the transistor .noise plus 4kT Re(Y) of each gate network "
          f"at its AC admittance, {noise.BAND_LOW_HZ:g} to {noise.BAND_HIGH_HZ:g} Hz")
    figures = [
        ("noise_error_pct",                 error_pct(model.total_uvrms, reference.total_uvrms)),
        ("noise_amp_error_pct",             error_pct(model.amplifier_uvrms,
                                                      reference.amplifier_uvrms)),
        ("noise_gate_error_pct",            error_pct(model.gate_uvrms, reference.gate_uvrms)),
        ("model_noise_uvrms",               model.total_uvrms),
        ("model_amplifier_noise_uvrms",     model.amplifier_uvrms),
        ("model_gate_noise_uvrms",          model.gate_uvrms),
        ("reference_noise_uvrms",           reference.total_uvrms),
        ("reference_amplifier_noise_uvrms", reference.amplifier_uvrms),
        ("reference_gate_noise_uvrms",      reference.gate_uvrms),
        ("reference_g_gp_ps",               reference.g_gp_ps),
        ("reference_g_gn_ps",               reference.g_gn_ps),
        ("model_g_gp_ps",                   1e12 * gate_conductance(gates["gp"])),
        ("model_g_gn_ps",                   1e12 * gate_conductance(gates["gn"])),
        ("gain_error_db",                   checks["gain_error_db"]),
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
    return command.main("model", finite_run,
                        (ModelError, trim.TrimError, ngspice.NgspiceError, OSError, ValueError),
                        number_format=".6g")


if __name__ == "__main__":
    sys.exit(main())
