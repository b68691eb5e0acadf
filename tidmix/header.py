"""Model headers: the corner's header from the sign-off run or one written here by hand, and its seeded, plain and tt forms."""

import os
import re
from pathlib import Path

SWITCH = re.compile(r"(?im)^\.param\s+mc_mm_switch\s*=\s*\S+\s*$")
SEED = re.compile(r"(?im)^(\.option\s+)seed\s*=\s*\d+(.*)$")
MISMATCH = re.compile(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$")
SEED_LINE = re.compile(r"(?im)^\.option\s+seed\s*=\s*(\d+)")

CORNERS = {
    "tt": ("tt", 1.8, 27, "nom", "nom"),
    "ss_cold": ("ss", 1.71, -40, "high", "high"),
    "ff_hot": ("ff", 1.89, 85, "low", "low"),
}


class HeaderError(ValueError):
    """A header that cannot be turned into a fixed-seed mismatch sample."""


def seeded(text, seed):
    """The header with the kit's mismatch switch on and the seed set to seed.

    Each of the two lines must be there exactly once: a header that lacks one would give a run
    without mismatch, or with a sample that no other deck can repeat.
    """
    if int(seed) < 1:
        raise HeaderError(f"seed {seed} is not a sample number (1 or more)")
    switches, seeds = SWITCH.findall(text), SEED.findall(text)
    if len(switches) != 1:
        raise HeaderError(f"header has {len(switches)} lines setting MC_MM_SWITCH, expected exactly 1")
    if len(seeds) != 1:
        raise HeaderError(f"header has {len(seeds)} '.option seed' lines, expected exactly 1")
    text = SWITCH.sub(".param MC_MM_SWITCH=1", text)
    return SEED.sub(lambda match: f"{match[1]}seed={int(seed)}{match[2]}", text)


def plain(text):
    """The header with the kit's mismatch switch off, for the runs that no seed bears on."""
    if len(MISMATCH.findall(text)) != 1:
        raise HeaderError("header must set MC_MM_SWITCH exactly once")
    return MISMATCH.sub(".param MC_MM_SWITCH=0", text)


def sampled(text, seed, from_signoff):
    """The header of one mismatch sample.

    signoff's header for a sampled row must already have the switch on and the sample's seed, so a
    run that it did not seed fails here instead of printing a figure without mismatch. A header
    written by hand gets both.
    """
    if seed < 1:
        raise HeaderError(f"seed {seed} is not a sample number")
    if from_signoff:
        switches, seeds = MISMATCH.findall(text), SEED_LINE.findall(text)
        if len(switches) != 1 or float(switches[0]) != 1:
            raise HeaderError(f"signoff's header for sample {seed} does not turn mismatch on once: {switches}")
        if len(seeds) != 1 or int(seeds[0]) != seed:
            raise HeaderError(f"signoff's header for sample {seed} sets seed {seeds}")
    return seeded(text, seed)


def typical_header(text):
    """A corner's header turned into the kit's tt corner, with its mismatch switch and seed kept.

    Each line that names the process, the passives, the temperature or the supply must be there
    exactly once, or the run would mix two corners.
    """
    process, vdd, temp, res, cap = CORNERS["tt"]
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    swaps = [
        (r"^(\.include\s+\S*/continuous/parameters_fet_)[a-z]+(\.spice)[ \t]*$", rf"\g<1>{process}\g<2>"),
        (r"^(\.include\s+\S*/continuous/parameters_res_)[a-z]+(\.spice)[ \t]*$", rf"\g<1>{res}\g<2>"),
        (r"^(\.include\s+\S*/continuous/parameters_cap_)[a-z]+(\.spice)[ \t]*$", rf"\g<1>{cap}\g<2>"),
        (r"^(\.include\s+\S*/corners/)[a-z]+(\.spice)[ \t]*$", rf"\g<1>{process}\g<2>"),
        (r"^(\.include\s+\S*/corners/)[a-z]+(/specialized_cells\.spice)[ \t]*$", rf"\g<1>{process}\g<2>"),
        (r"^(\.include\s+\S*/rescap/)res_[a-z]+__cap_[a-z]+(\.spice)[ \t]*$", rf"\g<1>{rescap}\g<2>"),
        (r"^(\.include\s+\S*/rescap/)res_[a-z]+__cap_[a-z]+(__lin\.spice)[ \t]*$", rf"\g<1>{rescap}\g<2>"),
        (r"^\.temp\s+\S+[ \t]*$", f".temp {temp}"),
        (r"^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd}"),
    ]
    for pattern, replacement in swaps:
        text, found = re.subn(pattern, replacement, text, flags=re.M | re.I)
        if found != 1:
            raise HeaderError(f"header has {found} lines matching {pattern!r}, expected exactly 1")
    return text


def by_hand(corner):
    """A header like the sign-off run's, for make targets run outside it."""
    if corner not in CORNERS:
        raise HeaderError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    process, vdd, temp, res, cap = CORNERS[corner]
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise HeaderError(f"no model library at {library}; set PDK_ROOT")
    section = re.search(rf"(?ms)^\.lib {process}[ \t]*$(.*?)^\.endl", library.read_text())[1]
    lines = []
    for line in section.splitlines():
        if line.startswith(".include "):
            name = line.split()[1].strip("\"'")
            name = name.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
            name = name.replace("res_typical__cap_typical", f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}")
            lines.append(f".include {library.parent / name}")
        elif line.startswith("."):
            lines.append(line)
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def current():
    """The header of this run: signoff's where it gave one, else one for SIGNOFF_CORNER (default tt)."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return Path(path).read_text()
    return by_hand(os.environ.get("SIGNOFF_CORNER", "tt"))
