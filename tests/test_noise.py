# ==============================================================================
# test_noise.py: known answers of the phase-noise and jitter budget
# ==============================================================================

import re
import shutil
import subprocess

import numpy
import pytest

from ilmlock import noise
from ilmlock.noise import NoiseError

F0       = 3.2e9
BOLTZMANN_T = 1.380649e-23 * 300.15


# ------------------------------------------------------------------------------
# Integrated jitter
# ------------------------------------------------------------------------------
def test_flat_spectrum_from_10khz_to_50mhz():
    # -120 dBc/Hz flat: 2 x 1e-12 x (50 MHz - 10 kHz) rad^2
    jitter = noise.rms_jitter(lambda offset: numpy.full_like(offset, 1e-12), F0, 10e3, 50e6)
    assert jitter == pytest.approx(numpy.sqrt(2e-12 * (50e6 - 10e3)) / (2 * numpy.pi * F0), rel=1e-4, abs=0)
    assert jitter * 1e12 == pytest.approx(0.4973, rel=1e-3)


def test_one_over_f_squared_spectrum_from_10khz_to_50mhz():
    # -120 dBc/Hz at 1 MHz falling 20 dB a decade: 2 x (1/10 kHz - 1/50 MHz) rad^2
    jitter = noise.rms_jitter(lambda offset: 1.0 / offset ** 2, F0, 10e3, 50e6)
    assert jitter == pytest.approx(numpy.sqrt(2 * (1 / 10e3 - 1 / 50e6)) / (2 * numpy.pi * F0), rel=1e-4, abs=0)
    assert jitter * 1e12 == pytest.approx(0.7033, rel=1e-3)


def test_loop_high_pass_known_answer():
    # A / f^2 times f^2 / (f^2 + B^2) integrates to (A / B) (atan(high / B) - atan(low / B))
    bandwidth = 2e6
    level = lambda offset: noise.high_pass(offset, bandwidth) / offset ** 2
    expected = (numpy.arctan(50e6 / bandwidth) - numpy.arctan(10e3 / bandwidth)) / bandwidth
    assert noise.integrate(level, 10e3, 50e6) == pytest.approx(expected, rel=1e-4, abs=0)


def test_integrate_rejects_a_reversed_band_and_bad_values():
    with pytest.raises(NoiseError):
        noise.integrate(lambda offset: offset * 0 + 1e-12, 50e6, 10e3)
    with pytest.raises(NoiseError):
        noise.integrate(lambda offset: offset * numpy.nan, 10e3, 50e6)
    with pytest.raises(NoiseError):
        noise.integrate(lambda offset: -offset, 10e3, 50e6)


# ------------------------------------------------------------------------------
# Lorentzian and period jitter
# ------------------------------------------------------------------------------
def test_period_jitter_relation():
    # c = L fm^2 / f0^2 = 1e-12 x 1e12 / 1.024e19, J = sqrt(c / f0)
    assert noise.diffusion_from_pn(1e-12, 1e6, F0) == pytest.approx(9.765625e-20, rel=1e-9, abs=0)
    assert noise.period_jitter(1e-12, 1e6, F0) * 1e15 == pytest.approx(5.5243, rel=1e-4)
    # four times the phase noise doubles the jitter, twice the offset doubles it too
    assert noise.period_jitter(4e-12, 1e6, F0) == pytest.approx(2 * noise.period_jitter(1e-12, 1e6, F0), rel=1e-9, abs=0)
    assert noise.period_jitter(1e-12, 2e6, F0) == pytest.approx(2 * noise.period_jitter(1e-12, 1e6, F0), rel=1e-9, abs=0)


def test_lorentzian_tail_matches_the_drift_rate_relation():
    # W = 2 c: f0^2 W / (2 f^2) is the Lorentzian's tail f0^2 c / f^2
    diffusion = 1e-19
    assert noise.lorentzian(1e6, F0, diffusion) == pytest.approx(
        float(noise.phase_noise(2 * diffusion, F0, 1e6)), rel=1e-6, abs=0)
    assert float(noise.dbc(noise.lorentzian(1e6, F0, diffusion))) == pytest.approx(-119.897, abs=0.001)
    # corner at pi f0^2 c, where the Lorentzian is half its peak
    corner = numpy.pi * F0 ** 2 * diffusion
    assert noise.lorentzian(corner, F0, diffusion) == pytest.approx(noise.lorentzian(0.0, F0, diffusion) / 2,
                                                                    rel=1e-9, abs=0)


# The review's Table I: phase noise at 600 kHz and the period jitter it
# calculates from it, at 1.865 GHz, for tail configurations A to E.
TABLE_I = [(-86.9, 481e-15), (-99.3, 114e-15), (-101.0, 94e-15), (-102.8, 76e-15), (-106.2, 51e-15)]


@pytest.mark.parametrize("level_dbc, review_jitter", TABLE_I)
def test_review_table_i(level_dbc, review_jitter):
    # The review's calculated column equals (fm / f0) sqrt(2 L / f0), the
    # one-sided phase spectrum in place of L, so it reads sqrt 2 above the
    # relation here in every row, within its rounding.
    jitter = noise.period_jitter(10 ** (level_dbc / 10), 600e3, 1.865e9)
    assert jitter * numpy.sqrt(2) * 1e15 == pytest.approx(review_jitter * 1e15, rel=0.015)


def test_period_jitter_rejects_garbled_input():
    for arguments in ((0.0, 1e6, F0), (1e-12, -1e6, F0), (1e-12, 1e6, numpy.nan)):
        with pytest.raises(NoiseError):
            noise.period_jitter(*arguments)


# ------------------------------------------------------------------------------
# Impulse sensitivity method
# ------------------------------------------------------------------------------
def test_sinusoidal_sensitivity_and_white_source():
    # h = H cos: <h^2> S = H^2 S / 2, and L = f0^2 H^2 S / (4 f^2), which is
    # Gamma_rms^2 S / (2 q^2 dw^2) with Gamma = H q w0
    amplitude, white = 30.0, 4 * BOLTZMANN_T / 330
    phases = numpy.arange(64) / 64
    low, rate = noise.drift_rate(amplitude * numpy.cos(2 * numpy.pi * phases), numpy.full(64, numpy.sqrt(white)))
    assert rate == pytest.approx(amplitude ** 2 * white / 2, rel=1e-9, abs=0)
    assert low == pytest.approx(0.0, abs=1e-30)

    charge, offset = 1.5e-12, 1e6
    gamma_rms = amplitude * charge * 2 * numpy.pi * F0 / numpy.sqrt(2)
    hajimiri = gamma_rms ** 2 * white / (2 * charge ** 2 * (2 * numpy.pi * offset) ** 2)
    assert float(noise.phase_noise(rate, F0, offset)) == pytest.approx(hajimiri, rel=1e-9, abs=0)
    assert float(noise.dbc(noise.phase_noise(rate, F0, offset))) == pytest.approx(-129.37, abs=0.01)


def test_flicker_converts_through_the_dc_term_with_sign():
    phases = numpy.arange(32) / 32
    wave = numpy.cos(2 * numpy.pi * phases)
    # sensitivity 2 + 6 cos, modulation 1 + cos: <h m> = 2 + 3
    assert noise.drift_rate(2 + 6 * wave, 1 + wave)[0] == pytest.approx(25.0)
    # the modulation's swapped sign gives 2 - 3
    assert noise.drift_rate(2 + 6 * wave, 1 - wave)[0] == pytest.approx(1.0)
    # a pure sinusoid against a constant source converts nothing at low offsets
    assert noise.drift_rate(6 * wave, numpy.ones(32))[0] == pytest.approx(0.0, abs=1e-24)


def test_carrier_rate_is_the_variance():
    # sensitivity 2 + 6 cos against a constant source: <h m>^2 = 4 at low
    # offsets, and the variance 18 at the carrier (a mean square is 22)
    wave = numpy.cos(2 * numpy.pi * numpy.arange(32) / 32)
    low, carrier = noise.drift_rate(2 + 6 * wave, numpy.ones(32))
    assert low == pytest.approx(4.0, rel=1e-9)
    assert carrier == pytest.approx(18.0, rel=1e-9)


def test_conversion_adds_known_signs_as_amplitudes():
    # the differential and common paths cancel when their signs differ
    sensitivity, root = numpy.full(8, 3.0), numpy.full(8, 2.0)
    paths = [(sensitivity, root), (sensitivity, root)]
    assert noise.conversion(paths, numpy.array([numpy.ones(8), numpy.ones(8)]))[0] == pytest.approx(144.0)
    assert noise.conversion(paths, numpy.array([numpy.ones(8), -numpy.ones(8)]))[0] == pytest.approx(0.0, abs=1e-9)
    # unknown signs add in power
    assert noise.conversion(paths, None)[0] == pytest.approx(72.0)


def test_drift_rate_rejects_mismatched_or_garbled_input():
    with pytest.raises(NoiseError):
        noise.drift_rate(numpy.ones(4), numpy.ones(5))
    with pytest.raises(NoiseError):
        noise.drift_rate(numpy.ones(4), numpy.full(4, numpy.nan))


# ------------------------------------------------------------------------------
# Kick shifts and sensitivity fit
# ------------------------------------------------------------------------------
PERIOD    = 312.5e-12
START     = 1e-9
TRUTH_ISF = numpy.array([-0.3, -30.0, 20.0, 1.0, -1.0, 0.5, 1.0])


def synthetic_record(count=130):
    """Crossings of a settling oscillator with kicks whose responses decay at two grid rates.

    Kicks are applied in order, so that each kick's phase is read from
    crossings that the earlier kicks have already moved.
    """
    signs = numpy.random.default_rng(3).permutation(numpy.resize([1.0, -1.0], 20))
    kicks = START + (7 + noise.SPACING_CYCLES * numpy.arange(20)) * PERIOD + 0.3e-12
    number = numpy.arange(count)
    crossings = START + 10e-12 + number * PERIOD + 2e-12 * numpy.exp(-number * PERIOD / 4e-9)
    fast, slow = noise.FAST_RATES[2], noise.SLOW_RATES[14]
    shifts, phases = [], []
    for kick, sign in zip(kicks, signs):
        phase = ((kick - crossings[crossings < kick][-1]) / PERIOD) % 1.0
        shift = sign * noise.KICK_CHARGE * noise.evaluate_isf(TRUTH_ISF, [phase])[0] - 30e-15
        cosine, sine = numpy.cos(2 * numpy.pi * phase), numpy.sin(2 * numpy.pi * phase)
        fast_part, slow_part = sign * 40e-15 * cosine, sign * -60e-15 * sine + 10e-15
        since = (crossings - kick) / PERIOD
        after = since > 0
        crossings = crossings + numpy.where(after, shift - fast_part * fast ** numpy.where(after, since, 0)
                                            - slow_part * slow ** numpy.where(after, since, 0), 0.0)
        shifts.append(shift)
        phases.append(phase)
    return crossings, kicks, signs, numpy.array(shifts), numpy.array(phases)


def test_kick_fit_known_answer_both_signs():
    crossings, kicks, signs, shifts, phases = synthetic_record()
    fitted = noise.kick_fit(crossings, PERIOD * 1.003, kicks, signs, START)
    assert fitted["shifts"] * 1e15 == pytest.approx(shifts * 1e15, abs=0.2)
    assert fitted["phases"] == pytest.approx(phases, abs=1e-6)
    assert fitted["period"] * 1e12 == pytest.approx(PERIOD * 1e12, rel=1e-7)
    assert fitted["rates"] == pytest.approx((noise.FAST_RATES[2], noise.SLOW_RATES[14]))
    assert fitted["residual"] < 1e-17
    assert noise.fit_isf(fitted["phases"], fitted["shifts"], signs * noise.KICK_CHARGE, 3)[0] == \
        pytest.approx(TRUTH_ISF, abs=0.01)

    # every kick reversed
    crossings, kicks, signs, shifts, phases = synthetic_record()
    fitted = noise.kick_fit(crossings, PERIOD, kicks, signs, START)
    coefficients = noise.fit_isf(fitted["phases"], -fitted["shifts"], signs * noise.KICK_CHARGE, 3)[0]
    assert coefficients == pytest.approx(-TRUTH_ISF, abs=0.01)


def test_kick_fit_rejects_garbled_records():
    crossings, kicks, signs, _, _ = synthetic_record()
    with pytest.raises(NoiseError):
        noise.kick_fit(crossings[::-1], PERIOD, kicks, signs, START)
    with pytest.raises(NoiseError):
        noise.kick_fit(numpy.delete(crossings, 60), PERIOD, kicks, signs, START)
    with pytest.raises(NoiseError):
        noise.kick_fit(numpy.where(numpy.arange(len(crossings)) == 50, numpy.nan, crossings), PERIOD, kicks, signs,
                       START)
    with pytest.raises(NoiseError):
        noise.kick_fit(crossings, PERIOD, kicks[::-1], signs, START)
    with pytest.raises(NoiseError):
        noise.kick_fit(crossings, PERIOD, kicks, signs * 0.5, START)
    with pytest.raises(NoiseError):
        noise.kick_fit(crossings[crossings < kicks[-1] + 2 * PERIOD], PERIOD, kicks, signs, START)
    with pytest.raises(NoiseError):
        noise.kick_fit(crossings, 1.05 * PERIOD, kicks, signs, START)


def test_kick_fit_rejects_a_lost_cycle_and_a_poor_fit():
    crossings, kicks, signs, _, _ = synthetic_record()
    lost = numpy.where(crossings > kicks[5], crossings + 0.3 * PERIOD, crossings)
    with pytest.raises(NoiseError, match="quarter period"):
        noise.kick_fit(lost, PERIOD, kicks, signs, START)
    scattered = crossings + 30e-15 * numpy.random.default_rng(5).standard_normal(len(crossings))
    with pytest.raises(NoiseError, match="fit only"):
        noise.kick_fit(scattered, PERIOD, kicks, signs, START)


def step_record(change, count=60):
    """Crossings with a held current from cycle 20 on, settled after STEP_SETTLE."""
    number = numpy.arange(count)
    crossings = START + number * PERIOD
    step = START + 20.3 * PERIOD
    since = numpy.maximum(crossings - step, 0) / PERIOD
    settled = numpy.maximum(crossings - step - noise.STEP_SETTLE, 0) / PERIOD
    # a fast approach while settling, a plain change of period after
    crossings = crossings + change * (since - settled) * 0.7 + change * settled
    return crossings, step


def test_step_sensitivity_known_answer_both_signs():
    for change in (0.1e-12, -0.05e-12):
        crossings, step = step_record(change)
        assert noise.step_sensitivity(crossings, step - 3e-9, step) == \
            pytest.approx(change / (PERIOD + change) / noise.STEP_CURRENT, rel=1e-6, abs=0)


def test_step_sensitivity_rejects_garbled_crossings():
    crossings, step = step_record(0.1e-12)
    with pytest.raises(NoiseError):
        noise.step_sensitivity(crossings[::-1], step - 3e-9, step)
    with pytest.raises(NoiseError):
        noise.step_sensitivity(numpy.delete(crossings, 38), step - 3e-9, step)
    with pytest.raises(NoiseError):
        noise.step_sensitivity(crossings, step - 1e-9, step)
    with pytest.raises(NoiseError):
        noise.step_sensitivity(crossings[:38], step - 3e-9, step)
    with pytest.raises(NoiseError):
        noise.step_sensitivity(numpy.where(numpy.arange(60) == 10, numpy.nan, crossings), step - 3e-9, step)


def test_kick_times_and_deck():
    starts, signs = noise.kick_times(PERIOD)
    assert len(starts) == noise.KICKS and numpy.sum(signs) == 0 and set(signs) == {1.0, -1.0}
    assert starts[0] * 1e12 == pytest.approx((noise.SETTLE + noise.STEADY_CYCLES * PERIOD) * 1e12, abs=1e-6)
    assert numpy.diff(starts) * 1e12 == pytest.approx(noise.SPACING_CYCLES * PERIOD * 1e12, abs=1e-6)
    assert noise.step_time(starts, PERIOD) * 1e12 == \
        pytest.approx((starts[-1] + noise.STEP_GAP_CYCLES * PERIOD) * 1e12, abs=1e-6)


# ------------------------------------------------------------------------------
# Source directions in the decks
# ------------------------------------------------------------------------------
def deck_lines(body):
    """Element lines of a deck body by name."""
    return {line.split()[0]: line for line in body.splitlines() if line.strip() and line[0] not in "*.+"}


def seconds(word):
    return float(word[:-1]) * {"p": 1e-12, "n": 1e-9}[word[-1]] if word[-1] in "pn" else float(word)


def current_source(line):
    """Node fed, node drawn from, and pwl times and values of a current source line.

    SPICE sends a current source's value from its first node through the
    source into its second node.
    """
    name, plus, minus, wave = line.split(None, 3)
    inner = wave[wave.index("pwl(") + 4:wave.rindex(")")].split()
    numbers = [seconds(word) for word in inner]
    return minus, plus, numpy.array(numbers[0::2]), numpy.array(numbers[1::2])


def bias_point():
    return [{node: 0.9 for node in noise.SAVED}] * 2


def test_kick_deck_source_directions():
    body, starts, signs, step = noise.kick_deck(1.8, 13, 6, PERIOD)
    lines = deck_lines(body)

    # a kick of positive sign feeds outp and draws from outn
    for index, (start, sign) in enumerate(zip(starts, signs)):
        fed, drawn, times, values = current_source(lines[f"ikick{index}"])
        assert (fed, drawn) == ("outp", "outn")
        assert numpy.trapezoid(values, times) * 1e15 == pytest.approx(sign * noise.KICK_CHARGE * 1e15, rel=1e-6)
        assert times[numpy.argmax(numpy.abs(values))] * 1e12 == \
            pytest.approx((start + noise.KICK_RAMP) * 1e12, abs=1e-3)

    # the common-mode step feeds both tank nodes
    for name, node in (("istepp", "outp"), ("istepn", "outn")):
        fed, drawn, times, values = current_source(lines[name])
        assert (fed, drawn) == (node, "0")
        assert values[-1] * 1e6 == pytest.approx(noise.STEP_CURRENT * 1e6, rel=1e-6)
        assert times[1] * 1e12 == pytest.approx(step * 1e12, abs=0.1)

    # the fhi step draws from fhi after the common step's last window
    fed, drawn, times, values = current_source(lines["ilevel"])
    assert (fed, drawn) == ("0", "fhi")
    assert values[-1] * 1e6 == pytest.approx(noise.FHI_CURRENT * 1e6, rel=1e-6)
    assert times[1] * 1e12 == pytest.approx((step + noise.STEP_SETTLE + noise.STEP_WINDOW) * 1e12, abs=0.1)
    assert "tran 1p" in body and f"v({noise.LEVEL_NODE})" in body


def test_noise_deck_sense_factors():
    body = noise.noise_deck(1.8, 13, 6, bias_point(), 3.2e9)
    lines = deck_lines(body)
    assert lines["vholdp"].split()[1:3] == ["outp", "0"] and lines["vholdn"].split()[1:3] == ["outn", "0"]
    assert lines["bsensed"] == "bsensed sensed 0 v = 0.5 * (i(vholdp) - i(vholdn))"
    assert lines["bsensec"] == "bsensec sensec 0 v = 0.5 * (i(vholdp) + i(vholdn))"
    assert body.count("noise v(fhi) iprobe dec 1 10000 1e+07 1") == 2
    assert lines["xbias"] == "xbias vdd 0 vbp vbpc vbn flo fhi fg3 fg2 fg1 fg0 fast bias"
    assert lines["xfast"] == "xfast 0 0 vlogic vlogic fast_high fast sky130_fd_sc_hd__conb_1"


def operating_point(folder, name, lines):
    """v(sensed), v(sensec) and v(fhi) of a small deck's operating point from plain ngspice."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* {name}", *lines, "vdd vdd 0 1.8", "rfhi vdd fhi 100",
                               ".control", "op", "print v(sensed) v(sensec) v(fhi)", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    values = dict(re.findall(r"(?m)^v\((\w+)\)\s*=\s*(\S+)", done.stdout))
    assert done.returncode == 0 and set(values) == {"sensed", "sensec", "fhi"}, done.stdout + done.stderr
    return {node: float(value) for node, value in values.items()}


def test_deck_directions_in_a_run(tmp_path):
    # The decks' own kick, step, hold and sense lines at their peak values in
    # an operating point: a positive kick reads as a positive differential
    # current, the step as a positive common current, the draw lowers fhi.
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed")
    kicks, starts, signs, _ = noise.kick_deck(1.8, 13, 6, PERIOD)
    kicks = deck_lines(kicks)
    held = deck_lines(noise.noise_deck(1.8, 13, 6, bias_point(), 3.2e9))

    def constant(line):
        fed, drawn, times, values = current_source(line)
        return f"{line.split()[0]} {line.split()[1]} {line.split()[2]} dc {values[numpy.argmax(numpy.abs(values))]:g}"

    sense = ["vholdp outp 0 0", "vholdn outn 0 0", held["bsensed"], held["bsensec"]]
    assert held["vholdp"].split()[:3] == sense[0].split()[:3] and held["vholdn"].split()[:3] == sense[1].split()[:3]
    positive = int(numpy.flatnonzero(signs > 0)[0])
    peak = noise.KICK_CHARGE / noise.KICK_RAMP

    kick = operating_point(tmp_path, "kick", [*sense, constant(kicks[f"ikick{positive}"])])
    assert kick["sensed"] * 1e3 == pytest.approx(peak * 1e3, rel=1e-6)
    assert kick["sensec"] * 1e3 == pytest.approx(0.0, abs=1e-9)

    step = operating_point(tmp_path, "step", [*sense, constant(kicks["istepp"]), constant(kicks["istepn"])])
    assert step["sensec"] * 1e6 == pytest.approx(noise.STEP_CURRENT * 1e6, rel=1e-6)
    assert step["sensed"] * 1e6 == pytest.approx(0.0, abs=1e-9)

    level = operating_point(tmp_path, "level", [*sense, constant(kicks["ilevel"])])
    assert level["fhi"] * 1e3 == pytest.approx((1.8 - 100 * noise.FHI_CURRENT) * 1e3, rel=1e-6)


def test_fit_isf_takes_apart_the_signed_response():
    random = numpy.random.default_rng(7)
    phases = random.uniform(0, 1, 24)
    charges = 10e-15 * random.permutation(numpy.resize([1.0, -1.0], 24))
    truth = numpy.array([-1.0, -33.0, 16.0, 0.5, -0.6, 0.2, 0.4])
    even = 70e-15 + 10e-15 * numpy.cos(2 * numpy.pi * phases)
    shifts = charges * noise.evaluate_isf(truth, phases) + even
    coefficients, residual, even_part = noise.fit_isf(phases, shifts, charges, 3)
    assert coefficients == pytest.approx(truth, abs=1e-9)
    assert even_part[:2] * 1e15 == pytest.approx([70.0, 10.0], abs=1e-6)
    assert residual < 1e-20


def test_fit_isf_fails_without_both_signs_or_enough_kicks():
    phases = numpy.linspace(0, 1, 24, endpoint=False)
    shifts = 1e-13 * numpy.cos(2 * numpy.pi * phases)
    with pytest.raises(NoiseError):
        noise.fit_isf(phases, shifts, numpy.full(24, 10e-15), 3)
    with pytest.raises(NoiseError):
        noise.fit_isf(phases[:8], shifts[:8], 10e-15 * numpy.resize([1.0, -1.0], 8), 3)
    with pytest.raises(NoiseError):
        noise.fit_isf(phases, shifts * numpy.nan, 10e-15 * numpy.resize([1.0, -1.0], 24), 3)


# ------------------------------------------------------------------------------
# Noise files
# ------------------------------------------------------------------------------
DEVICES = {"onoise.m.xdco.xnp.msky130_fd_pr__nfet_01v8_lvt":     {".id": 3e-24, ".1overf": 1e-25, ".rd": 1e-26},
           "onoise_r.xcoil.rmetal":                              {"_thermal": 2e-24, "_1overf": 0.0},
           "onoise.m.xbias.xn1.msky130_fd_pr__nfet_01v8":        {".id": 1e-27, ".1overf": 5e-26}}


def raw_text(devices=DEVICES, total=None, plot="Noise Spectral Density Curves - (V^2 or A^2)/Hz", frequencies=(1e6,),
             scales=None):
    """An ascii noise raw file, each device part times scales at each frequency."""
    scales = numpy.ones(len(frequencies)) if scales is None else scales
    names = ["frequency", "inoise_spectrum"]
    for device, parts in devices.items():
        names += [device, *(device + suffix for suffix in parts)]
    names.append("onoise_spectrum")
    lines = ["Title: * noise_points", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for row, (frequency, scale) in enumerate(zip(frequencies, scales)):
        values = [frequency, 1.0]
        for parts in devices.values():
            values += [scale * sum(parts.values()), *(scale * value for value in parts.values())]
        values.append(sum(values[2:]) / 2 if total is None else total)
        lines += [f" {row}\t{values[0]:e}"] + [f"\t{value:e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def test_noise_parts_by_device(tmp_path):
    path = tmp_path / "d_f0_0.raw"
    path.write_text(raw_text())
    parts, negative = noise.noise_parts(noise.read_raw(path))
    assert set(parts) == set(DEVICES) and negative == []
    nmos = parts["onoise.m.xdco.xnp.msky130_fd_pr__nfet_01v8_lvt"]
    assert nmos["white"][0] == pytest.approx(3.01e-24, rel=1e-9, abs=0) and nmos["flicker"][0] == pytest.approx(1e-25, rel=1e-9, abs=0)
    assert parts["onoise_r.xcoil.rmetal"]["white"][0] == pytest.approx(2e-24, rel=1e-9, abs=0)


def test_small_negative_noise_counts_as_zero(tmp_path):
    # -2e-27 against 5.16e-24 is 0.04%, under the 1% bound; -1e-25 above is 2%
    path = tmp_path / "c_f0_0.raw"
    path.write_text(raw_text({**DEVICES, "onoise.m.xdco.xdn3.msky130_fd_pr__nfet_01v8": {".id": -2e-27}}))
    parts, negative = noise.noise_parts(noise.read_raw(path))
    assert negative == ["onoise.m.xdco.xdn3.msky130_fd_pr__nfet_01v8.id"]
    assert parts["onoise.m.xdco.xdn3.msky130_fd_pr__nfet_01v8"]["white"][0] == 0.0
    assert parts["onoise_r.xcoil.rmetal"]["white"][0] == pytest.approx(2e-24, rel=1e-9, abs=0)


def test_noise_groups():
    assert [noise.group_of(device) for device in DEVICES] == ["pair", "coil", "bias"]
    assert noise.group_of("onoise.m.xdco.xcasc2.msky130_fd_pr__pfet_01v8") == "tail"
    assert noise.group_of("onoise.m.xdco.xsw4.msky130_fd_pr__nfet_01v8") == "coarse"
    assert noise.group_of("onoise_r.xdco.xrfu17n.rbody") == "fine"
    assert noise.group_of("onoise.m.xdco.xnewdevice.msky130_fd_pr__nfet_01v8") == "dco"
    assert noise.group_of("onoise.m.xtfu3.xx1.msky130_fd_pr__nfet_01v8") == "lines"


def test_noise_files_that_must_fail(tmp_path):
    path = tmp_path / "noise.raw"
    with pytest.raises(NoiseError):
        noise.read_raw(path)
    cases = [raw_text(total=1e-20),
             raw_text({**DEVICES, "onoise.m.xdco.xdn3.msky130_fd_pr__nfet_01v8": {".id": -1e-25}}),
             raw_text(plot="Integrated Noise - V^2 or A^2"),
             raw_text().replace("Values:", "Vals:"),
             raw_text().rsplit("\t", 1)[0] + "\n",
             raw_text().replace("2.000000e-24", "2.0e-24x", 1)]
    for text in cases:
        path.write_text(text)
        with pytest.raises(NoiseError):
            noise.noise_parts(noise.read_raw(path))


def test_noise_run_reads_the_low_and_carrier_files(tmp_path, monkeypatch):
    carrier = 3.20503e9
    low = numpy.array(noise.LOW_HZ)
    points = [{node: 0.5 for node in noise.SAVED}] * 2

    # the device parts fall as 1/f at the low offsets and double at the carrier
    def fake_run(name, body, folder, frequencies=low, level_files=True):
        place = tmp_path / name
        place.mkdir(exist_ok=True)
        runs = body.count("\nac lin 1")
        assert body.count("noise v(sensed) iprobe dec 1 10000 1e+07 1") == runs
        assert body.count(f"noise v(sensec) iprobe lin 1 {carrier:.6g} {carrier:.6g} 1") == runs
        assert body.count("noise v(fhi) iprobe dec 1 10000 1e+07 1") == runs
        for index in range(len(points)):
            for output in ("d", "c"):
                (place / f"{output}_low_{index}.raw").write_text(raw_text(frequencies=frequencies,
                                                                          scales=1e6 / frequencies))
                (place / f"{output}_f0_{index}.raw").write_text(raw_text(frequencies=(carrier,), scales=(2.0,)))
            level = place / f"fhi_low_{index}.raw"
            level.unlink(missing_ok=True)
            if level_files:
                level.write_text(raw_text(frequencies=frequencies, scales=(index + 1) * 1e6 / frequencies))
        return "point 0 transfer = -0.25 0.5\npoint 1 transfer = -0.25 0.5\n", place, 12.0

    monkeypatch.setattr(noise, "run_deck", fake_run)
    parts, transfers, dropped, seconds = noise.noise_run(tmp_path, 13, 6, points, carrier)
    assert transfers == [(-0.25, 0.5)] * 2 and dropped == [] and seconds == 12.0
    nmos = parts[1]["c"]["onoise.m.xdco.xnp.msky130_fd_pr__nfet_01v8_lvt"]
    assert nmos["carrier"] == pytest.approx(2 * (3.01e-24 + 1e-25), rel=1e-9, abs=0)
    assert nmos["flicker"] == pytest.approx(1e-25 * 1e6 / low, rel=1e-9, abs=0)
    assert nmos["white"] == pytest.approx(3.01e-24 * 1e6 / low, rel=1e-9, abs=0)

    # fhi's noise is the sum of its device parts, point by point
    total = sum(sum(device.values()) for device in DEVICES.values())
    assert parts[0]["fhi"]["total"] == pytest.approx(total * 1e6 / low, rel=1e-6, abs=0)
    assert parts[1]["fhi"]["total"] == pytest.approx(2 * total * 1e6 / low, rel=1e-6, abs=0)
    shares = noise.level_devices(parts)
    assert [device for device, _, _ in shares] == ["xdco.xnp", "xcoil.rmetal", "xbias.xn1"]
    assert shares[0][1] == pytest.approx(3.11e-24 / total, rel=1e-6)
    assert shares[0][2] == pytest.approx(1e-25 / total, rel=1e-6)
    assert shares[1][2] == 0.0
    assert shares[2][2] == pytest.approx(5e-26 / total, rel=1e-6)

    # low offsets elsewhere, or a point's files missing, fail
    monkeypatch.setattr(noise, "run_deck", lambda *args: fake_run(*args, frequencies=low * 1.01))
    with pytest.raises(NoiseError):
        noise.noise_run(tmp_path, 13, 6, points, carrier)
    monkeypatch.setattr(noise, "run_deck", fake_run)
    with pytest.raises(NoiseError):
        noise.noise_run(tmp_path, 13, 6, points * 2, carrier)
    monkeypatch.setattr(noise, "run_deck", lambda *args: fake_run(*args, level_files=False))
    with pytest.raises(NoiseError):
        noise.noise_run(tmp_path, 13, 6, points, carrier)


# ------------------------------------------------------------------------------
# Bypass of fhi's filter
# ------------------------------------------------------------------------------
def test_blocks_tie_fast_high_in_the_oscillator_decks_and_low_in_the_noise_decks(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    from ilmlock import osc
    oscillator = "\n".join(osc.blocks(1.8))
    assert "xbias vdd 0 vbp vbpc vbn flo fhi fg3 fg2 fg1 fg0 fast bias" in oscillator
    assert "xfast 0 0 vlogic vlogic fast fast_low sky130_fd_sc_hd__conb_1" in oscillator
    noisy = "\n".join(noise.blocks(osc.code_levels(16, 64, 6)))
    assert "xfast 0 0 vlogic vlogic fast_high fast sky130_fd_sc_hd__conb_1" in noisy
    assert " fast fast_low " not in noisy


# ------------------------------------------------------------------------------
# Transfer signs
# ------------------------------------------------------------------------------
NETLIST = """.subckt dco vdd vss outp outn vbp
xpp     outp  outn  ptop  ptop  sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35
xnn     outn  outp  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
.ends dco
.subckt other a b
xnn     a  b  a  b  sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""


def test_pair_signs_from_terminals():
    assert noise.device_terminals(NETLIST, "xnn") == ("outn", "vss")
    assert noise.device_terminals(NETLIST, "xmissing") is None
    # drain outn, source vss: -(-1/2, 1/2)
    assert noise.flicker_signs("pair", (0.3, 0.5), ("outn", "vss")) == (1, -1)
    # drain outp, source the tail node: (0.3 - 0.5, 0.5 - 0.5) and (-0.45 - 0.5, 0.6 - 0.5)
    assert noise.flicker_signs("pair", (0.3, 0.5), ("outp", "ptop"))[0] == -1
    assert noise.flicker_signs("pair", (-0.45, 0.6), ("outp", "ptop")) == (-1, 1)
    assert noise.flicker_signs("tail", (-0.2, 0.5), None) == (-1, 1)
    assert noise.flicker_signs("coarse", (-0.2, 0.5), ("outp", "vss")) is None


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------
def flat_budget(white=1e-21, flicker=0.0, level_gain=0.0, level_noise=0.0):
    """White drift rate on the pair, flicker falling as 1/f on the bias group, flat noise on fhi."""
    zero = {group: numpy.zeros(len(noise.LOW_HZ)) for group in noise.GROUPS}
    return noise.Budget(F0, {group: (white if group == "pair" else 0.0) for group in noise.GROUPS},
                        {**zero, "bias": flicker * 1e6 / numpy.array(noise.LOW_HZ)}, zero,
                        level_gain, numpy.full(len(noise.LOW_HZ), level_noise))


def test_budget_white_and_flicker_known_answer():
    result = flat_budget(1e-21, 3e-21)
    assert float(result.level(1e6)) == pytest.approx(F0 ** 2 * 4e-21 / 2e12, rel=1e-9, abs=0)
    assert float(result.tank_level(1e6, "flicker")) == pytest.approx(F0 ** 2 * 3e-21 / 2e12, rel=1e-9, abs=0)
    # flicker falls 30 dB a decade in L, also outside the fitted offsets, white 20 dB
    for low, high in ((1e5, 1e6), (1e4, 1e5), (1e7, 1e8)):
        assert float(result.source_level("bias", low)) == \
            pytest.approx(1000 * float(result.source_level("bias", high)), rel=1e-9, abs=0)
    assert float(result.source_level("pair", 1e5)) == \
        pytest.approx(100 * float(result.source_level("pair", 1e6)), rel=1e-9, abs=0)
    sources = result.by_source(1e6)
    assert sources["coil"] is None and sources["fhi"] is None and sources["bias"] > sources["pair"]
    assert result.pn_dbc(1e6) == pytest.approx(10 * numpy.log10(F0 ** 2 * 4e-21 / 2e12))


def test_budget_random_jitter_known_answer_and_order():
    result = flat_budget(1e-21)
    level = F0 ** 2 * 1e-21 / 2
    bandwidth = 2e6
    expected = numpy.sqrt(2 * level / bandwidth * (numpy.arctan(50e6 / bandwidth) - numpy.arctan(10e3 / bandwidth)))
    assert result.random_jitter_ps(bandwidth) == pytest.approx(expected / (2 * numpy.pi * F0) * 1e12, rel=1e-4)
    assert result.random_jitter_ps(4e6) < result.random_jitter_ps(2e6) < result.random_jitter_ps(1e6)


def test_budget_period_jitter_from_white_part():
    result = flat_budget(1e-21, 1e-18)
    # c = W / 2, J = sqrt(c / f0), flicker left out
    assert result.period_jitter_ps() == pytest.approx(numpy.sqrt(0.5e-21 / F0) * 1e12, rel=1e-9)


def test_budget_rejects_missing_or_garbled_groups():
    scalars = {group: 0.0 for group in noise.GROUPS}
    arrays = {group: numpy.zeros(len(noise.LOW_HZ)) for group in noise.GROUPS}
    level = numpy.zeros(len(noise.LOW_HZ))
    with pytest.raises(NoiseError):
        noise.Budget(F0, {"pair": 1e-21}, arrays, arrays, 0.0, level)
    with pytest.raises(NoiseError):
        noise.Budget(F0, {**scalars, "pair": numpy.nan}, arrays, arrays, 0.0, level)
    with pytest.raises(NoiseError):
        noise.Budget(F0, {**scalars, "pair": -1e-21}, arrays, arrays, 0.0, level)
    with pytest.raises(NoiseError):
        noise.Budget(F0, scalars, {**arrays, "bias": numpy.zeros(2)}, arrays, 0.0, level)
    with pytest.raises(NoiseError):
        noise.Budget(F0, scalars, arrays, arrays, numpy.nan, level)
    with pytest.raises(NoiseError):
        noise.Budget(F0, scalars, arrays, arrays, 151e6, level[:2])
    with pytest.raises(NoiseError):
        noise.Budget(F0, scalars, arrays, arrays, 151e6, level - 1e-15)
    with pytest.raises(NoiseError):
        flat_budget(1e-21, level_gain=151e6, level_noise=1e-15).source_level("fhi", 1e6, "white")


# ------------------------------------------------------------------------------
# fhi group
# ------------------------------------------------------------------------------
def test_fhi_group_known_answer():
    # 151 MHz/V and 77 nV/rtHz: (151e6 x 77e-9 / 1e6)^2 / 2 at 1 MHz
    level = noise.level_phase_noise(151e6, (77e-9) ** 2, 1e6)
    assert float(noise.dbc(level)) == pytest.approx(-101.70, abs=0.01)
    assert float(noise.dbc(noise.level_phase_noise(-151e6, (77e-9) ** 2, 1e6))) == pytest.approx(-101.70, abs=0.01)
    # 20 dB a decade for flat noise, 6 dB for twice the gain
    assert float(noise.dbc(noise.level_phase_noise(151e6, (77e-9) ** 2, 1e7))) == pytest.approx(-121.70, abs=0.01)
    assert float(noise.dbc(noise.level_phase_noise(302e6, (77e-9) ** 2, 1e6))) == pytest.approx(-95.68, abs=0.01)


def test_fhi_group_rejects_garbled_input():
    for arguments in ((numpy.nan, 1e-15, 1e6), (151e6, -1e-15, 1e6), (151e6, numpy.nan, 1e6), (151e6, 1e-15, 0.0),
                      (151e6, 1e-15, -1e6)):
        with pytest.raises(NoiseError):
            noise.level_phase_noise(*arguments)


def test_budget_counts_the_fhi_group():
    # tank at -120 dBc/Hz at 1 MHz from the pair, fhi at -101.70
    white = 2e-12 * 1e12 / F0 ** 2
    result = flat_budget(white, level_gain=151e6, level_noise=(77e-9) ** 2)
    sources = result.by_source(1e6)
    assert sources["fhi"] == pytest.approx(-101.70, abs=0.01)
    assert sources["pair"] == pytest.approx(-120.00, abs=0.01)
    assert float(noise.dbc(result.tank_level(1e6))) == pytest.approx(-120.00, abs=0.01)
    tank, level = 1e-12, (151e6 * 77e-9 / 1e6) ** 2 / 2
    assert float(result.pn_dbc(1e6)) == pytest.approx(10 * numpy.log10(tank + level), abs=0.01)
    # the fhi group enters the integrated jitter
    assert result.random_jitter_ps(2e6) > flat_budget(white).random_jitter_ps(2e6) * 3


def level_record(volts, gain=155e6, f0=3.2e9, start=20e-9, stop=36e-9, settle=0.5e-9):
    """Time grid, fhi and tank crossings around a step of fhi at start.

    fhi and the frequency approach their new values with the time constant
    settle. fhi carries a ripple at twice the carrier, and the time grid is
    not uniform.
    """
    random = numpy.random.default_rng(11)
    time = numpy.cumsum(random.uniform(0.05e-12, 0.15e-12, int(stop / 0.1e-12)))
    time = time[time < stop]
    moved = volts * numpy.where(time > start, 1 - numpy.exp(-(time - start) / settle), 0.0)
    frequency = f0 + gain * moved
    phase = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(time) * (frequency[1:] + frequency[:-1]) / 2)])
    phase += f0 * time[0]
    crossings = numpy.interp(numpy.arange(numpy.ceil(phase[0]), numpy.floor(phase[-1]) + 1), phase, time)
    level = 1.62 + moved + 3e-3 * numpy.sin(4 * numpy.pi * phase)
    return time, level, crossings, start


def test_fhi_gain_known_answer_both_signs():
    for volts in (-8e-3, 4e-3):
        time, level, crossings, start = level_record(volts)
        step = noise.tuning_gain(time, level, crossings, start)
        assert step["gain"] / 1e6 == pytest.approx(155.0, rel=2e-3)
        assert step["volts"] * 1e3 == pytest.approx(volts * 1e3, rel=1e-3)
        assert step["hz"] / 1e6 == pytest.approx(155e6 * volts / 1e6, rel=2e-3)
    # a record whose frequency falls as fhi rises reads a negative gain
    time, level, crossings, start = level_record(-8e-3, gain=-155e6)
    assert noise.tuning_gain(time, level, crossings, start)["gain"] / 1e6 == pytest.approx(-155.0, rel=2e-3)


def test_fhi_gain_rejects_garbled_records():
    time, level, crossings, start = level_record(-8e-3)
    after = start + noise.FHI_SETTLE
    cases = [(time[::-1], level, crossings, start),
             (time, level[:-1], crossings, start),
             (time, numpy.where(numpy.arange(len(level)) == 100, numpy.nan, level), crossings, start),
             (time, level, numpy.delete(crossings, numpy.argmin(numpy.abs(crossings - after - 1e-9))), start),
             (time, level, crossings[crossings < after + 2e-9], start),
             (time, level, crossings, start + 5e-9),
             (time, numpy.full_like(level, 1.62), crossings, start)]
    for arguments in cases:
        with pytest.raises(NoiseError):
            noise.tuning_gain(*arguments)


def test_assemble_single_device_known_answer():
    points = noise.POINTS
    phases = numpy.arange(points) / points
    device = "onoise.m.xdco.xnn.msky130_fd_pr__nfet_01v8_lvt"
    zero = numpy.zeros(len(noise.LOW_HZ))
    flicker = 4e-18 / numpy.array(noise.LOW_HZ)
    level = {"total": numpy.full(len(noise.LOW_HZ), (77e-9) ** 2), "devices": {}}
    parts = [{"d": {device: {"carrier": 2e-24, "white": zero, "flicker": flicker}},
              "c": {device: {"carrier": 2e-24, "white": zero, "flicker": flicker}},
              "fhi": level} for _ in range(points)]
    isf = {"differential": {"coefficients": numpy.array([0.0, 30.0, 0.0])},
           "common": {"coefficients": numpy.array([5.0])},
           "fhi": {"gain": 151e6}}
    # drain outp, source vss: both transfers negative, so the paths add
    # (without known signs they would add in power, to 50 times the flicker)
    drain_outp = NETLIST.replace("outn  outp  vss", "outp  outn  vss")
    result = noise.assemble(F0, isf, phases, parts, [(0.0, 0.5)] * points, drain_outp)
    assert result.white["pair"] == pytest.approx(30.0 ** 2 * 2e-24 / 2, rel=1e-9, abs=0)
    assert result.flicker["pair"] == pytest.approx(25.0 * flicker, rel=1e-9, abs=0)
    assert sum(result.white.values()) == pytest.approx(result.white["pair"], rel=1e-9, abs=0)
    assert result.by_source(1e6)["fhi"] == pytest.approx(-101.70, abs=0.01)
    # drain outn: the common path's sign holds, the differential one flips, its dc term is 0
    result = noise.assemble(F0, isf, phases, parts, [(0.0, 0.5)] * points, NETLIST)
    assert result.flicker["pair"] == pytest.approx(25.0 * flicker, rel=1e-9, abs=0)
    isf["differential"]["coefficients"] = numpy.array([5.0, 30.0, 0.0])
    assert noise.assemble(F0, isf, phases, parts, [(0.0, 0.5)] * points, NETLIST).flicker["pair"] == \
        pytest.approx(0.0, abs=1e-40)
    # drain outp with a dc term: -(10 + 30 cos) gives 100 at low offsets, the
    # variance 450 at the carrier (a mean square would read 550)
    result = noise.assemble(F0, isf, phases, parts, [(0.0, 0.5)] * points, drain_outp)
    assert result.flicker["pair"] == pytest.approx(100.0 * flicker, rel=1e-9, abs=0)
    assert result.white["pair"] == pytest.approx(450.0 * 2e-24, rel=1e-9, abs=0)


def test_assemble_fails_without_the_fhi_group():
    points = noise.POINTS
    device = "onoise.m.xdco.xnn.msky130_fd_pr__nfet_01v8_lvt"
    zero = numpy.zeros(len(noise.LOW_HZ))
    entry = {device: {"carrier": 2e-24, "white": zero, "flicker": zero}}
    parts = [{"d": entry, "c": entry, "fhi": {"total": zero + 1e-15, "devices": {}}} for _ in range(points)]
    isf = {"differential": {"coefficients": numpy.array([0.0, 30.0, 0.0])},
           "common": {"coefficients": numpy.array([5.0])}}
    with pytest.raises(NoiseError):
        noise.assemble(F0, isf, numpy.arange(points) / points, parts, [(0.0, 0.5)] * points, NETLIST)
    isf["fhi"] = {"gain": 151e6}
    del parts[3]["fhi"]
    with pytest.raises(NoiseError):
        noise.assemble(F0, isf, numpy.arange(points) / points, parts, [(0.0, 0.5)] * points, NETLIST)


# ------------------------------------------------------------------------------
# Spectra table and plot
# ------------------------------------------------------------------------------
def test_spectra_table_and_plot(tmp_path):
    from ilmlock import plots
    from ilmlock.measure import MeasureError

    table = noise.write_spectra(flat_budget(1e-21, 3e-21, 151e6, (77e-9) ** 2), tmp_path / "noise_by_source.csv")
    names = table.read_text().splitlines()[0].split(",")
    assert names == ["offset_hz", "total", "pair", "bias", "fhi"]
    data = numpy.loadtxt(table, delimiter=",", skiprows=1)
    at = numpy.argmin(numpy.abs(data[:, 0] - 1e6))
    tank = F0 ** 2 * 4e-21 / 2e12
    assert data[at, 1] == pytest.approx(10 * numpy.log10(tank + (151e6 * 77e-9 / 1e6) ** 2 / 2), abs=0.01)
    assert data[at, 4] == pytest.approx(-101.70, abs=0.01)
    assert plots.phase_noise_by_source(table, tmp_path / "pn.png").stat().st_size > 1000

    table.write_text(table.read_text().replace("total", "sum"))
    with pytest.raises(MeasureError):
        plots.phase_noise_by_source(table, tmp_path / "pn.png")
    with pytest.raises(MeasureError):
        plots.phase_noise_by_source(tmp_path / "missing.csv", tmp_path / "pn.png")
