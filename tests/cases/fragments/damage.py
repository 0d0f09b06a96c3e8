"""Writes the damaged copies of kuriv_pgn_1's typical fragment beside this file:
.venv/bin/python tests/cases/fragments/damage.py"""
import copy
import json
import math
from pathlib import Path

from kuriv.char import fragment

HERE = Path(__file__).parent
SOURCE = fragment.path("typ", "kuriv_pgn_1")


def no_p_arcs(d):
    d["arcs"] = [a for a in d["arcs"] if a["output"] != "P"]


def one_leakage_state(d):
    d["leakage_pw"] = d["leakage_pw"][:1]


def no_leakage(d):
    d["leakage_pw"] = []


def one_by_one_table(d):
    d["arcs"][0]["rise"]["delay_ns"] = [[0.1]]


def nan_in_a_table(d):
    d["arcs"][0]["fall"]["slew_ns"][2][3] = math.nan


def no_power_groups(d):
    d["arcs"][0]["power"] = []


def no_capacitance(d):
    d["capacitance"] = {}


def no_capacitance_of_b(d):
    d["capacitance"]["B"] = {}


# name: (damage, whether the digest is made again to fit the damaged body)
CASES = {
    "no_p_arcs_old_digest": (no_p_arcs, False),
    "no_p_arcs": (no_p_arcs, True),
    "one_leakage_state": (one_leakage_state, True),
    "no_leakage": (no_leakage, True),
    "one_by_one_table": (one_by_one_table, True),
    "nan_in_a_table": (nan_in_a_table, True),
    "no_power_groups": (no_power_groups, True),
    "no_capacitance": (no_capacitance, True),
    "no_capacitance_of_b": (no_capacitance_of_b, True),
}


def main():
    good = json.loads(SOURCE.read_text())
    for name, (damage, redigest) in CASES.items():
        d = copy.deepcopy(good)
        d["damaged"] = f"by tests/cases/fragments/damage.py from {SOURCE.name} ({name}); do not edit"
        damage(d)
        if redigest:
            d["digest"] = fragment.body_digest(d)
        (HERE / f"{name}.json").write_text(fragment._text(d) + "\n")


if __name__ == "__main__":
    main()
