# ------------------------------------------------------------------------------
# corners.py          Process corners and their model cards
# ------------------------------------------------------------------------------
from .spice import kit_root

# corner    model card     VDD    temperature
CORNERS = {
    "tt": {"model": "7nm_TT.pm", "vdd": 0.70, "temp": 25.0, "lib": "TT"},
    "ff": {"model": "7nm_FF.pm", "vdd": 0.77, "temp": 0.0,  "lib": "FF"},
    "ss": {"model": "7nm_SS.pm", "vdd": 0.63, "temp": 100.0, "lib": "SS"},
}


class CornerError(RuntimeError):
    pass


def corner(name):
    if name not in CORNERS:
        raise CornerError(f"unknown corner '{name}', known: {', '.join(CORNERS)}")
    return CORNERS[name]


def model_card(name):
    path = kit_root() / "asap7/models/ngspice" / corner(name)["model"]
    if not path.is_file():
        raise CornerError(f"model card missing: {path}")
    return path
