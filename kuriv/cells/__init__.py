"""One module per cell: its pins, functions, legal inputs, step time and layout."""
from importlib import import_module

CELLS = {
    "kuriv_pgn_1": "kuriv.cells.pgn",
    "kuriv_cla1_4": "kuriv.cells.cla1",
    "kuriv_cla2f_4": "kuriv.cells.cla2f",
    "kuriv_maj3_1": "kuriv.cells.maj3",
}


def get(name: str):
    if name not in CELLS:
        raise KeyError(f"no kuriv cell {name!r}; cells: {', '.join(CELLS)}")
    return import_module(CELLS[name])
