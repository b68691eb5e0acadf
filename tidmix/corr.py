"""Segment weights of the correction array, and the trim code that cancels a measured IM2 phasor.

The array's IM2 current is taken from tidmix_corr alone (with tidmix_bias for vb_sq), its gate
driven by the same two tones that the chain put on the transconductor gate and its outputs held at
the chain's DC levels. The load turns that current into differential output voltage, by a small-signal
transimpedance at the beat taken from tidmix_load alone.
"""

import cmath
import math
from pathlib import Path

from . import chain, ngspice, spectrum

BITS = [1, 2, 4, 8, 16]
CODES = [0, *BITS, *(-bit for bit in BITS), 31, -31]
BEAT = chain.TONES[1] - chain.TONES[0]

# The array alone is five times cheaper at a 10 ps step cap, and its IM2 current agrees with the
# 2 ps run to 0.01 % in size and phase.
ARRAY_STEP = 10e-12
# The array alone keeps the 100 ns settle of its weight runs: its bias node once settled with a 65 ns
# time constant, and the array's runs cost little.
ARRAY_SETTLE = 100e-9


def array_deck(header_text, cells, gate, levels, vdd, codes):
    sources = []
    for index, (tone, phasor) in enumerate(zip(chain.TONES, gate)):
        # A cosine phasor at the window start; the window starts on a whole number of tone cycles.
        phase = math.degrees(cmath.phase(phasor)) + 90
        top, bottom = ("gate", "gate_mid") if index == 0 else ("gate_mid", "gate_dc")
        sources.append(f"Vgate{index} {top} {bottom} 0 sin(0 {abs(phasor):.6e} {tone:.6e} 0 0 {phase:.4f})")
    control = []
    for code in codes:
        for bit, level in enumerate(chain.trim_bits(code)):
            control.append(f"alter vtrim{bit} dc = {level * vdd:g}")
        control += [f"tran 1p {ARRAY_SETTLE + chain.WINDOW:g} {ARRAY_SETTLE - 2e-9:g} {ARRAY_STEP:g}",
                    f"wrdata array_{code:+d}.data i(vholdp) i(vholdn)"]
    return "\n".join([
        "* tidmix correction array alone, IM2 current per code",
        header_text,
        f".include {cells}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "xbias vdd vss vb_gm vb_sq vb_bleed tidmix_bias",
        "xcorr vdd vss gate vb_sq hold_p hold_n trim0 trim1 trim2 trim3 trim4 trim5 tidmix_corr",
        f"Vholdp hold_p 0 {levels['out_p']:.6f}",
        f"Vholdn hold_n 0 {levels['out_n']:.6f}",
        *sources,
        f"Vgdc gate_dc 0 {levels['gate']:.6f}",
        *(f"Vtrim{bit} trim{bit} 0 0" for bit in range(6)),
        ".save i(vholdp) i(vholdn)",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


LOAD_DECK = """* tidmix load alone, {title}
{header}
.include {cells}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
xload vdd vss out_p out_n if_p if_n tidmix_load
Rifp if_p vss 10k
Cifp if_p vss 1p
Rifn if_n vss 10k
Cifn if_n vss 1p
Iinjp 0 out_p dc 0 ac {p}
Iinjn 0 out_n dc 0 ac {n}
.control
{analysis}
.endc
.end
"""

TRANSIMPEDANCE = """ac lin 1 {beat} {beat}
let z_real = real(v(if_p)-v(if_n))
let z_imag = imag(v(if_p)-v(if_n))
print z_real z_imag"""


def transimpedance(header_text, cells, folder):
    """Differential output per ampere injected into out_p and into out_n, at the beat."""
    result = []
    for name, (p, n) in (("p", (1, 0)), ("n", (0, 1))):
        deck = LOAD_DECK.format(title="transimpedance at the beat", header=header_text, cells=cells, p=p, n=n,
                                analysis=TRANSIMPEDANCE.format(beat=BEAT))
        found = ngspice.values(ngspice.run(deck, folder, f"load_{name}"))
        result.append(complex(found["z_real"], found["z_imag"]))
    return result


def weights(header_text, cells, folder, gate, vdd, levels=None):
    """Differential output IM2 phasor that each code adds, for the codes in CODES."""
    folder = Path(folder) / "array"
    if levels is None:
        raise ValueError("the chain's DC levels at gate, out_p and out_n are needed")
    ngspice.run(array_deck(header_text, cells, gate, levels, vdd, CODES), folder, "array", minutes=30)
    z_p, z_n = transimpedance(header_text, cells, folder)
    added = {}
    for code in CODES:
        time, (into_p, into_n) = spectrum.read_wrdata(folder / f"array_{code:+d}.data", 2)
        i_p, i_n = (spectrum.phasors(time, current, ARRAY_SETTLE, chain.WINDOW, [BEAT], ARRAY_STEP)[0]
                    for current in (into_p, into_n))
        # ngspice counts a source's current as entering its positive terminal from the circuit,
        # which is the current that the array injects into that node of the load.
        added[code] = z_p * i_p + z_n * i_n
    base = added.pop(0)
    return {code: value - base for code, value in added.items()}


def predict(code, measured):
    """IM2 phasor added by a code, as the sum of its bits' weights."""
    if code == 0:
        return 0j
    sign = 1 if code > 0 else -1
    return sum(measured[sign * bit] for bit in BITS if abs(code) & bit)


def best_code(untrimmed, measured):
    """The code whose predicted residual is least, and that residual."""
    residuals = {code: untrimmed + predict(code, measured) for code in range(-31, 32)}
    code = min(residuals, key=lambda key: (abs(residuals[key]), abs(key)))
    return code, residuals[code]


def additivity_pct(measured):
    """How far full scale lies from the sum of its bits, in percent of full scale, for each sign."""
    return [100 * abs(measured[sign * 31] - predict(sign * 31, measured)) / abs(measured[sign * 31]) for sign in (1, -1)]
