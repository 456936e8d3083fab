"""Dynamic range after trim"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.limits import check_limits  # noqa: E402
from trim.response import TrimError  # noqa: E402
from trim.session import open_session  # noqa: E402

TONES_HZ = (398e6, 402e6)
PRODUCTS_HZ = (394e6, 406e6)
# The trimmed pair rings for about 30 ns per neper near critical coupling, so its start-up transient
# needs 300 ns to fall under the products in the 394 and 406 MHz bins.
SETTLE_S = 300e-9
WINDOW_S = 500e-9
STEP_S = 50e-12
TARGET_DBC = -40.0
FIRST_TONE_V = 0.03
CODE_SOURCES = ("vf0", "vf1", "vf2", "vf3", "vf4", "vf5", "vq0", "vq1", "vq2", "vq3", "vq4")
NODES = ("v(xdut.pa)", "v(xdut.na)", "v(xdut.pb)", "v(xdut.nb)")
# Channel currents of gm_in's input pair (MN drives pa, MP drives na)
INPUT_PAIR = ("@n.xdut.xgm.xmn.nsg13_lv_nmos[ids]", "@n.xdut.xgm.xmp.nsg13_lv_nmos[ids]")


class BenchError(TrimError):
    """A dynamic-range run that cannot give a figure."""


def tone_amplitudes(time, signal):
    """Return the peak amplitude at each tone and product, from a whole number of beat periods."""
    mask = time >= SETTLE_S - 1e-15
    samples = signal[mask]
    count = round(WINDOW_S / STEP_S)
    if len(samples) < count:
        raise BenchError(f"transient gave {len(samples)} samples in the window, not {count}")
    samples = samples[:count]
    spectrum = np.fft.rfft(samples) * 2.0 / count
    bin_hz = 1.0 / WINDOW_S
    return {f: abs(spectrum[round(f / bin_hz)]) for f in TONES_HZ + PRODUCTS_HZ}


def two_tone(session, amplitude, workdir):
    """Run one two-tone transient; return output tone, IM3 in dBc, A/B swing ratio, node shift and
    gm_in's IM3 in dBc."""
    session.command(f"alter @vsp[sin] = [ 0 {amplitude / 2:g} {TONES_HZ[0]:g} ]")
    session.command(f"alter @vsn[sin] = [ 0 {-amplitude / 2:g} {TONES_HZ[0]:g} ]")
    session.command(f"alter @vtonep[sin] = [ 0 {amplitude / 2:g} {TONES_HZ[1]:g} ]")
    session.command(f"alter @vtonen[sin] = [ 0 {-amplitude / 2:g} {TONES_HZ[1]:g} ]")
    stop = SETTLE_S + WINDOW_S
    session.command(f"save v(outp) v(outn) {' '.join(NODES)} {' '.join(INPUT_PAIR)}")
    session.analyse(f"tran {STEP_S:g} {stop:g} 0 {STEP_S:g}")
    session.command(f"linearize v(outp) v(outn) {' '.join(NODES)} {' '.join(INPUT_PAIR)}")
    session.command(f"let input_current = {INPUT_PAIR[0]} - {INPUT_PAIR[1]}")
    path = workdir / f"two_tone_{amplitude * 1e3:.1f}mV.txt"
    if path.exists():
        path.unlink()
    session.command(f"wrdata {path} v(outp)-v(outn) v(xdut.pa)-v(xdut.na) v(xdut.pb)-v(xdut.nb) "
                    "v(xdut.pa)+v(xdut.na) v(xdut.pb)+v(xdut.nb) input_current")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 12 or not np.all(np.isfinite(data)):
        raise BenchError(f"unreadable transient data in {path}")
    time = data[:, 0]
    output = tone_amplitudes(time, data[:, 1])
    node_a = tone_amplitudes(time, data[:, 3])
    node_b = tone_amplitudes(time, data[:, 5])
    tone = 0.5 * (output[TONES_HZ[0]] + output[TONES_HZ[1]])
    product = max(output[PRODUCTS_HZ[0]], output[PRODUCTS_HZ[1]])
    if not tone > 0.0 or not product > 0.0:
        raise BenchError("no tone or no product in the output spectrum")

    # gm_in's IM3 from its differential channel current. Its products enter resonator A as its tones
    # do, and both lie in the passband, so the output's IM3 is the resonators' own where gm_in's
    # reads well below it. The channel current also carries the drain conductance's share of the
    # node's own products, so the figure is an upper bound.
    current = tone_amplitudes(time, data[:, 11])
    input_tone = 0.5 * (current[TONES_HZ[0]] + current[TONES_HZ[1]])
    input_product = max(current[PRODUCTS_HZ[0]], current[PRODUCTS_HZ[1]])
    if not input_tone > 0.0 or not input_product > 0.0:
        raise BenchError("no tone or no product in gm_in's drain current")
    input_im3 = 20.0 * math.log10(input_product / input_tone)
    swing_ratio = (node_a[TONES_HZ[0]] + node_a[TONES_HZ[1]]) / (node_b[TONES_HZ[0]] + node_b[TONES_HZ[1]])
    window = time >= SETTLE_S
    levels = (data[window, 7].mean() / 2.0, data[window, 9].mean() / 2.0)
    return tone, 20.0 * math.log10(product / tone), swing_ratio, levels, input_im3


def hold_codes(session):
    """Hold every code bit and the supply at their DC levels during the transients."""
    for source in CODE_SOURCES:
        level = session.vector(f"@{source}[dc]")[0]
        session.command(f"alter @{source}[pwl] = [ 0 {level:g} 1 {level:g} ]")
    session.command(f"alter @vsup[pwl] = [ 0 {session.vdd:g} 1 {session.vdd:g} ]")


def band_noise(session, response):
    """Output noise in V rms between the -3 dB edges of a response at the present codes."""
    # ngspice's own total reads NaN on this netlist, so the density is integrated here
    def spectra():
        return {line.split()[0] for line in session.command("setplot") if "Noise Spectral Density" in line}

    # take the density plot that this analysis adds, since a session may hold earlier ones
    earlier = spectra()
    session.analyse(f"noise v(outp,outn) vsp lin 201 {response.low_hz:g} {response.high_hz:g}")
    added = spectra() - earlier
    if len(added) != 1:
        raise BenchError(f"the noise analysis left {len(added)} new spectral density plots, not one")
    session.command(f"setplot {added.pop()}")
    frequency = session.vector("frequency").real
    density = session.vector("onoise_spectrum").real
    if frequency.size != 201 or not np.all(np.isfinite(density)) or not np.all(density > 0.0):
        raise BenchError("the output noise density is missing, not finite or not positive")
    power = density ** 2
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def main():
    try:
        session = open_session()
        result = session.trim(report=lambda line: print(line, flush=True))
        check_limits(result)
        workdir = session.workdir

        # noise between the trimmed -3 dB edges
        response = session.measure()
        noise_v = band_noise(session, response)
        print(f"noise between {response.low_hz / 1e6:.2f} and {response.high_hz / 1e6:.2f} MHz: {noise_v * 1e6:.2f} uV rms", flush=True)

        # operating levels of the resonator nodes
        session.analyse("op")
        quiet = (session.vector("v(xdut.pa)")[0], session.vector("v(xdut.pb)")[0])

        hold_codes(session)

        # two levels, the second aimed at -40 dBc
        first = two_tone(session, FIRST_TONE_V, workdir)
        print(f"input {FIRST_TONE_V * 1e3:.1f} mV per tone: output {first[0] * 1e3:.2f} mV, IM3 {first[1]:.1f} dBc, "
              f"gm_in IM3 {first[4]:.1f} dBc", flush=True)
        factor = min(max(10 ** ((TARGET_DBC - first[1]) / 40.0), 0.5), 4.0)
        # Keep the two levels at least 3 dB apart, so that the slope between them is well defined
        # when the first level already lies near -40 dBc.
        if abs(20 * math.log10(factor)) < 3.0:
            factor = 10 ** (-3.0 / 20) if first[1] > TARGET_DBC else 10 ** (3.0 / 20)
        second_amplitude = FIRST_TONE_V * factor
        second = two_tone(session, second_amplitude, workdir)
        print(f"input {second_amplitude * 1e3:.1f} mV per tone: output {second[0] * 1e3:.2f} mV, IM3 {second[1]:.1f} dBc, "
              f"gm_in IM3 {second[4]:.1f} dBc", flush=True)

        # interpolate the output level at -40 dBc
        level_1, level_2 = 20 * math.log10(first[0]), 20 * math.log10(second[0])
        if abs(level_2 - level_1) < 0.5:
            raise BenchError("the two tone levels are too close to interpolate")
        slope = (second[1] - first[1]) / (level_2 - level_1)
        if not 1.0 <= slope <= 4.0:
            raise BenchError(f"IM3 grows {slope:.2f} dB per dB, not near 2; the products are not third order")
        tone_dbv = level_1 + (TARGET_DBC - first[1]) / slope
        shift_mv = 1e3 * max(abs(second[3][0] - quiet[0]), abs(second[3][1] - quiet[1]))
    except TrimError as error:
        print(f"dr failed: {error}", file=sys.stderr, flush=True)
        return 1

    tone_rms = 10 ** (tone_dbv / 20.0) / math.sqrt(2.0)
    print(f"code_f = {result.code_f}")
    print(f"code_q = {result.code_q}")
    print(f"im3_slope = {slope:.3f}")
    print(f"tone_dbv = {tone_dbv:.3f}")
    print(f"noise_uv = {noise_v * 1e6:.3f}")
    print(f"swing_ratio_ab = {second[2]:.3f}")
    print(f"node_shift_mv = {shift_mv:.2f}")
    print(f"im3_output_dbc = {second[1]:.3f}")
    print(f"im3_gm_in_dbc = {second[4]:.3f}")
    print(f"dr_db = {20 * math.log10(tone_rms / noise_v):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
