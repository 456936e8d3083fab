"""Writes the test inputs in this folder (python3 tests/cases/write_cases.py).

Every file here except this script is made by it, and a comment line at its top says so. The
responses are the two-resonator model H = jk / ((a + 2j delta)^2 + k^2), delta = (f - f0) / f0,
a = k / x, scaled so that the peak at critical coupling (x = 1) is the given gain, on the 200 to
800 MHz sweep of the trim, written as ngspice's wrdata writes them (frequency in Hz, linear
magnitude). The tilted_* responses are a pair with unequal resonators, whose answers come from a
fine search of the transfer function itself. The driver_* decks test the ngspice session. Their
fixtures have the source and output names of the AC fixture, with no filter: driver_fixture.sp
holds a parallel RLC tank with a known centre and bandwidth, and driver_pair.sp two such tanks
coupled by capacitors, whose answers come from a nodal solution of the same circuit.
"""

import math
import sys
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
START_HZ, STOP_HZ, POINTS = 200e6, 800e6, 601
COUPLING = 0.035
STATEMENT = "* written by tests/cases/write_cases.py\n"

# driver tank: 2 nH with the capacitance that puts it at 400 MHz, damped by 10 k and the source
TANK_HENRY = 2e-9
TANK_FARAD = 1.0 / ((2.0 * math.pi * 400e6) ** 2 * TANK_HENRY)
TANK_OHM = 10e3
SOURCE_OHM = 100.0
BUFFER_GAIN = 1.5
HOT_TC1 = 0.01

# driver pair: two tanks of the same node capacitance, coupled by COUPLING through a capacitor
# on each side, each with the loss of the source and the first tank, so under-coupled at r = 1.45
PAIR_FARAD = TANK_FARAD
PAIR_SIDE_FARAD = 2.0 * COUPLING * PAIR_FARAD
PAIR_TANK_FARAD = PAIR_FARAD - 0.5 * PAIR_SIDE_FARAD
PAIR_LOSS_OHM = 1.0 / (1.0 / TANK_OHM + 1.0 / SOURCE_OHM)
PAIR_GROUND_OHM = 1e6
PAIR_BUFFER_GAIN = 1.25

# known answers
KNOWN = {
    "bandpass_403": dict(centre_hz=403e6, x=0.8, k=COUPLING, critical_gain_db=3.0),
    "bandpass_396": dict(centre_hz=396.3e6, x=0.5, k=COUPLING, critical_gain_db=3.0),
}

# tilted pairs: resonator B detuned by 0.8 % either way from A, with 1.4 times A's loss
TILTED = {
    "tilted_b_high": dict(a_hz=398.9e6, detuning=0.008),
    "tilted_b_low": dict(a_hz=401.1e6, detuning=-0.008),
}
TILTED_X = 1.3
TILTED_LOSS_RATIO = 1.4
TILTED_PEAK_DB = 2.5


def frequencies():
    return START_HZ + (STOP_HZ - START_HZ) / (POINTS - 1) * np.arange(POINTS)


def coupled_response(frequency, centre_hz, x, k=COUPLING, critical_gain_db=3.0):
    a = k / x
    delta = (frequency - centre_hz) / centre_hz
    scale = 2.0 * k * 10.0 ** (critical_gain_db / 20.0)
    return np.abs(scale * 1j * k / ((a + 2j * delta) ** 2 + k * k))


def expected(centre_hz, x, k=COUPLING, critical_gain_db=3.0):
    """Centre, bandwidth and peak of the model for x <= 1, from its closed form."""
    a = k / x
    d = k * k - a * a
    u = (d + math.sqrt(d * d + (a * a + k * k) ** 2)) / 4.0
    return dict(centre_hz=centre_hz * math.sqrt(1.0 - u),
                bandwidth_hz=2.0 * centre_hz * math.sqrt(u),
                peak_db=critical_gain_db + 20.0 * math.log10(2.0 * x * x / (1.0 + x * x)))


def pair_response(frequency, a_hz, detuning, x=TILTED_X, loss_ratio=TILTED_LOSS_RATIO, k=COUPLING):
    """Unscaled |H| of two coupled resonators, each with its own tuning and loss."""
    frequency = np.asarray(frequency, dtype=float)
    b_hz = a_hz * (1.0 + detuning)
    loss = k / x
    resonator_a = loss + 1j * (frequency / a_hz - a_hz / frequency)
    resonator_b = loss_ratio * loss + 1j * (frequency / b_hz - b_hz / frequency)
    return np.abs(1j * k / (resonator_a * resonator_b + k * k))


def _golden_maximum(function, low, high, tolerance_hz=1e-3):
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    while high - low > tolerance_hz:
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if function(left) < function(right):
            low = left
        else:
            high = right
    return 0.5 * (low + high)


def _bisect(function, low, high, tolerance_hz=1e-3):
    sign_low = function(low) > 0.0
    while high - low > tolerance_hz:
        middle = 0.5 * (low + high)
        if (function(middle) > 0.0) == sign_low:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def _band_by_search(response):
    """Peak and half-power crossings of a response function by scan, golden section and bisection."""
    def level(frequency):
        return float(response(np.array([frequency]))[0])

    # bracket the peak on a 1 kHz scan, then close in on it
    scan = np.arange(300e6, 500e6, 1e3)
    values = response(scan)
    top = int(np.argmax(values))
    peak_hz = _golden_maximum(level, scan[top - 1], scan[top + 1])
    peak = level(peak_hz)

    # find each half-power crossing between the peak and a scan point beyond it
    half = peak / math.sqrt(2.0)
    low_start = scan[np.nonzero(values[:top] < half)[0][-1]]
    high_end = scan[top + np.nonzero(values[top:] < half)[0][0]]
    low_hz = _bisect(lambda f: level(f) - half, low_start, peak_hz)
    high_hz = _bisect(lambda f: level(f) - half, peak_hz, high_end)
    return peak_hz, peak, low_hz, high_hz


def tilted_expected(a_hz, detuning):
    """Peak, half-power crossings, centre and bandwidth of a tilted pair, by search and bisection."""
    peak_hz, peak, low_hz, high_hz = _band_by_search(lambda frequency: pair_response(frequency, a_hz, detuning))
    return dict(peak_hz=peak_hz, peak=peak, low_hz=low_hz, high_hz=high_hz,
                centre_hz=math.sqrt(low_hz * high_hz), bandwidth_hz=high_hz - low_hz, peak_db=TILTED_PEAK_DB)


def tilted_critical_gain_db(a_hz, detuning):
    """Gain of the scaled tilted pair at critical coupling, s / (2k).

    It is the centre gain of the same pair with both resonators at A's frequency and with losses
    whose product is k^2, which is also its peak, since such a pair has no ripple.
    """
    peak = tilted_expected(a_hz, detuning)["peak"]
    return TILTED_PEAK_DB - 20.0 * math.log10(peak) - 20.0 * math.log10(2.0 * COUPLING)


def tilted_response(frequency, a_hz, detuning):
    """Tilted pair scaled so that its exact peak is TILTED_PEAK_DB."""
    peak = tilted_expected(a_hz, detuning)["peak"]
    return 10.0 ** (TILTED_PEAK_DB / 20.0) / peak * pair_response(frequency, a_hz, detuning)


def tank_expected():
    """Centre, bandwidth and peak of the driver fixture's tank, an exact parallel RLC."""
    damping = 1.0 / (1.0 / TANK_OHM + 1.0 / SOURCE_OHM)
    return dict(centre_hz=1.0 / (2.0 * math.pi * math.sqrt(TANK_HENRY * TANK_FARAD)),
                bandwidth_hz=1.0 / (2.0 * math.pi * damping * TANK_FARAD),
                peak_db=20.0 * math.log10(BUFFER_GAIN * damping / SOURCE_OHM))


def pair_fixture_response(frequency, loss_siemens=None):
    """|v(outp) - v(outn)| of the driver pair fixture by nodal analysis.

    loss_siemens replaces the differential loss of each tank, source included, while the source
    still drives the same current, so that the critical gain can be taken at the same drive.
    """
    frequency = np.asarray(frequency, dtype=float)
    omega = 2.0 * np.pi * frequency
    source = 2.0 / SOURCE_OHM
    loss_a = 1.0 / TANK_OHM
    loss_b = 1.0 / PAIR_LOSS_OHM
    if loss_siemens is not None:
        loss_a = loss_siemens - 0.5 * source
        loss_b = loss_siemens
    tank = 1.0 / (1j * omega * TANK_HENRY) + 1j * omega * PAIR_TANK_FARAD
    side = 1j * omega * PAIR_SIDE_FARAD
    ground = 1.0 / PAIR_GROUND_OHM

    # nodes inp, inn, bp, bn, each branch stamped between two nodes
    matrix = np.zeros((frequency.size, 4, 4), dtype=complex)

    def stamp(first, second, admittance):
        matrix[:, first, first] += admittance
        if second is not None:
            matrix[:, second, second] += admittance
            matrix[:, first, second] -= admittance
            matrix[:, second, first] -= admittance

    stamp(0, None, source)
    stamp(1, None, source)
    stamp(0, 1, tank + loss_a)
    stamp(2, 3, tank + loss_b)
    stamp(0, 2, side)
    stamp(1, 3, side)
    stamp(2, None, ground)
    stamp(3, None, ground)

    # each source is 0.5 V behind half the source resistance, the two in antiphase
    current = np.zeros((frequency.size, 4), dtype=complex)
    current[:, 0] = 0.5 * source
    current[:, 1] = -0.5 * source
    voltage = np.linalg.solve(matrix, current[:, :, None])[:, :, 0]
    return np.abs(PAIR_BUFFER_GAIN * (voltage[:, 2] - voltage[:, 3]))


def pair_expected():
    """Centre, bandwidth and peak of the driver pair by search and bisection, with r and the gain
    at critical coupling (the same pair with each tank's loss set to k omega0 C at the same drive)."""
    peak_hz, peak, low_hz, high_hz = _band_by_search(pair_fixture_response)

    # the same pair at critical coupling
    node_siemens = 2.0 * math.pi * 400e6 * PAIR_FARAD
    scan = np.arange(300e6, 500e6, 1e3)
    critical = pair_fixture_response(scan, COUPLING * node_siemens).max()
    return dict(centre_hz=math.sqrt(low_hz * high_hz), bandwidth_hz=high_hz - low_hz,
                peak_db=20.0 * math.log10(peak), r=1.0 / (PAIR_LOSS_OHM * COUPLING * node_siemens),
                critical_gain_db=20.0 * math.log10(critical))


def driver_decks():
    sources = "".join(f"v{name} {name} 0 dc 0\nr{name} {name} 0 100k\n"
                      for name in [f"f{bit}" for bit in range(6)] + [f"q{bit}" for bit in range(5)])
    decks = {
        "driver_header.spice": "* driver header\n.temp 27\n.param vdd=1.2\n",
        "driver_netlist.spice": "* driver netlist\n.subckt driver_probe vdd t\nrhot vdd t 1k tc1={:g}\n"
                                "rcold t 0 1k\n.ends\n".format(HOT_TC1),
        "driver_fixture.sp": ("* driver fixture\n"
                              "vsup vdd 0 dc {vdd}\n"
                              f"{sources}"
                              "vinp sp 0 dc 0 ac 0.5\nvinn sn 0 dc 0 ac 0.5 180\n"
                              f"rsp sp inp {SOURCE_OHM / 2:g}\nrsn sn inn {SOURCE_OHM / 2:g}\n"
                              f"ltank inp inn {TANK_HENRY:.9g}\nctank inp inn {TANK_FARAD:.9g}\n"
                              f"rtank inp inn {TANK_OHM:g}\n"
                              f"eoutp outp 0 inp 0 {BUFFER_GAIN:g}\neoutn outn 0 inn 0 {BUFFER_GAIN:g}\n"
                              "clp outp 0 200f\ncln outn 0 200f\n"
                              "xprobe vdd t driver_probe\n"),
        "driver_pair.sp": ("* driver fixture with a coupled pair\n"
                           "vsup vdd 0 dc {vdd}\n"
                           f"{sources}"
                           "vinp sp 0 dc 0 ac 0.5\nvinn sn 0 dc 0 ac 0.5 180\n"
                           f"rsp sp inp {SOURCE_OHM / 2:g}\nrsn sn inn {SOURCE_OHM / 2:g}\n"
                           f"la inp inn {TANK_HENRY:.9g}\nca inp inn {PAIR_TANK_FARAD:.9g}\n"
                           f"ra inp inn {TANK_OHM:g}\n"
                           f"csp inp bp {PAIR_SIDE_FARAD:.9g}\ncsn inn bn {PAIR_SIDE_FARAD:.9g}\n"
                           f"lb bp bn {TANK_HENRY:.9g}\ncb bp bn {PAIR_TANK_FARAD:.9g}\n"
                           f"rb bp bn {PAIR_LOSS_OHM:.9g}\n"
                           f"rgp bp 0 {PAIR_GROUND_OHM:g}\nrgn bn 0 {PAIR_GROUND_OHM:g}\n"
                           f"eoutp outp 0 bp 0 {PAIR_BUFFER_GAIN:g}\neoutn outn 0 bn 0 {PAIR_BUFFER_GAIN:g}\n"
                           "clp outp 0 200f\ncln outn 0 200f\n"
                           "xprobe vdd t driver_probe\n"),
        "driver_no_output.sp": "* driver fixture without outputs\nvsup vdd 0 dc {vdd}\n"
                               + sources + "rload vdd 0 1k\n",
        "driver_missing_include.spice": "* driver netlist with a missing file\n.include no_such_file.spice\n",
        "driver_unknown_cell.spice": "* driver netlist with an unknown cell\nxcell a 0 no_such_cell\n",
        "driver_floating.sp": "* driver deck with a node that only capacitors reach\nv1 a 0 1\nc1 a b 1p\nc2 b c 1p\n.end\n",
    }

    # put the statement under each title line
    return {name: text.replace("\n", "\n" + STATEMENT, 1) for name, text in decks.items()}


def format_rows(frequency, magnitude):
    return STATEMENT + "".join(f" {f:.8e}  {m:.8e} \n" for f, m in zip(frequency, magnitude))


def cases():
    """Return {file name: text}."""
    frequency = frequencies()
    texts = {}

    # write the known answers
    for name, parameters in KNOWN.items():
        texts[f"{name}.txt"] = format_rows(frequency, coupled_response(frequency, **parameters))
    for name, parameters in TILTED.items():
        texts[f"{name}.txt"] = format_rows(frequency, tilted_response(frequency, **parameters))

    healthy = coupled_response(frequency, 403e6, 0.8)
    passband = int(np.argmin(np.abs(frequency - 403e6)))

    # flip, cut and rescale the healthy response
    texts["flipped.txt"] = format_rows(frequency[::-1], healthy[::-1])
    cut = int(np.searchsorted(frequency, 405e6))
    texts["truncated_before_upper_crossing.txt"] = format_rows(frequency[:cut], healthy[:cut])
    cut = int(np.searchsorted(frequency, 450e6))
    texts["truncated_after_crossings.txt"] = format_rows(frequency[:cut], healthy[:cut])
    texts["frequency_doubled.txt"] = format_rows(2.0 * frequency, healthy)
    texts["frequency_halved.txt"] = format_rows(0.5 * frequency, healthy)
    texts["magnitude_doubled.txt"] = format_rows(frequency, 2.0 * healthy)

    # spoil single points
    for name, value in (("nan", math.nan), ("infinite", math.inf)):
        spoiled = healthy.copy()
        spoiled[passband] = value
        texts[f"{name}_point.txt"] = format_rows(frequency, spoiled)
    keep = np.arange(frequency.size) != passband
    texts["missing_row.txt"] = format_rows(frequency[keep], healthy[keep])
    rows = format_rows(frequency, healthy).splitlines(keepends=True)
    row = passband + 1
    rows[row] = f" {frequency[passband]:.8e} \n"
    texts["short_row.txt"] = "".join(rows)
    rows[row] = " 4.03000000e+08  1.2345e-0x1 \n"
    texts["garbled.txt"] = "".join(rows)

    # raise the skirts to 15 dB under the peak
    floor = healthy.max() * 10.0 ** (-15.0 / 20.0)
    texts["shallow_skirts.txt"] = format_rows(frequency, healthy + floor)

    texts.update(driver_decks())
    return texts


def main(folder=FOLDER):
    folder = Path(folder)
    for name, text in sorted(cases().items()):
        (folder / name).write_text(text)
        print(f"wrote {folder / name}")


if __name__ == "__main__":
    main(*sys.argv[1:])
