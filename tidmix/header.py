"""Model headers: the corner's header from the sign-off run, or one written here for runs by hand."""

import os
import re
from pathlib import Path

SWITCH = re.compile(r"(?im)^\.param\s+mc_mm_switch\s*=\s*\S+\s*$")
SEED = re.compile(r"(?im)^(\.option\s+)seed\s*=\s*\d+(.*)$")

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
