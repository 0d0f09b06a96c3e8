"""Figures of kuriv.post from bench files: counts, the level band, maxima, and refused files."""
import pytest

from kuriv import cells, decks, post

CLA = "kuriv_cla1_4"
VDD = 1.2


def adder_rows(wrong_vector=None, kit_wrong=None, currents=None):
    """Rows of the kit adder and kuriv_cla1_4's adder; cla1_4 draws 1 nA, or currents[n] amperes."""
    mod = cells.get(CLA)
    rows = [f"vdd {VDD}"]
    for n in range(decks.VECTORS):
        for tag in ("kit", "cla1_4"):
            expected = decks.adder_expected(mod, n) if tag == "cla1_4" else post.arithmetic(n)
            levels = [expected[o] for o in decks.adder_outputs(mod)]
            if (tag, n) in (("cla1_4", wrong_vector), ("kit", kit_wrong)):
                levels[-1] ^= 1
            amps = (currents or {}).get(n, 1e-9) if tag == "cla1_4" else 2e-9
            rows.append("%s %d %.6g 1e-11 %s" % (tag, n, amps, " ".join("%.5g" % (VDD * b) for b in levels)))
    return rows


def write(tmp_path, name, rows):
    (tmp_path / name).write_text("\n".join(rows) + "\n")
    return tmp_path


def mismatches(figures):
    return {k: v for k, v in figures.items() if k.endswith("_mismatches")}


def test_correct_adder_table_has_no_mismatch(tmp_path):
    write(tmp_path, decks.ADDER_FILE, adder_rows())
    assert mismatches(post.adder512(tmp_path, [CLA])) == {"kit_mismatches": 0, "cla1_4_mismatches": 0}


def test_one_wrong_carry_is_one_mismatch(tmp_path):
    write(tmp_path, decks.ADDER_FILE, adder_rows(wrong_vector=300))
    assert mismatches(post.adder512(tmp_path, [CLA])) == {"kit_mismatches": 0, "cla1_4_mismatches": 1}


def test_a_wrong_kit_carry_is_the_kit_adders_mismatch(tmp_path):
    write(tmp_path, decks.ADDER_FILE, adder_rows(kit_wrong=511))
    assert mismatches(post.adder512(tmp_path, [CLA])) == {"kit_mismatches": 1, "cla1_4_mismatches": 0}


def test_the_kit_adder_is_judged_by_addition():
    assert post.arithmetic(0x1FF) == {"S1": 1, "S2": 1, "S3": 1, "S4": 1, "C4": 1}     # 15 + 15 + 1
    assert post.arithmetic(0x10F) == {"S1": 0, "S2": 0, "S3": 0, "S4": 0, "C4": 1}     # 15 + 0 + 1
    assert post.arithmetic(0x021) == {"S1": 1, "S2": 1, "S3": 0, "S4": 0, "C4": 0}     # 1 + 2


@pytest.mark.parametrize("first,second", [(3e-9, 5e-9), (5e-9, 3e-9)])
def test_leakage_takes_the_largest_and_the_mean_in_both_orders(tmp_path, first, second):
    write(tmp_path, decks.ADDER_FILE, adder_rows(currents={10: first, 400: second}))
    f = post.adder512(tmp_path, [CLA])
    assert f["cla1_4_leak_max_na"] == pytest.approx(5.0)
    assert f["cla1_4_leak_max_vector"] == (10 if first > second else 400)
    assert f["cla1_4_leak_mean_na"] == pytest.approx((510 * 1 + 3 + 5) / 512)
    assert f["kit_leak_max_na"] == pytest.approx(2.0) and f["kit_in_leak_max_na"] == pytest.approx(0.01)


# level band: 10% of vdd either side of vdd/2, just past each edge
@pytest.mark.parametrize("volts,expected,is_wrong", [
    (0.72 + 1e-6, 1, False), (0.72 - 1e-6, 1, True),
    (0.48 - 1e-6, 0, False), (0.48 + 1e-6, 0, True),
    (1.2, 0, True), (0.0, 1, True), (0.0, 0, False), (1.2, 1, False),
])
def test_level_band(volts, expected, is_wrong):
    assert post.wrong(volts, expected, VDD) is is_wrong


def test_a_level_in_the_band_is_a_mismatch(tmp_path):
    rows = adder_rows()
    words = rows[2 + 2 * 7].split()
    assert words[:2] == ["cla1_4", "7"]
    words[4] = "0.6"
    rows[2 + 2 * 7] = " ".join(words)
    write(tmp_path, decks.ADDER_FILE, rows)
    assert mismatches(post.adder512(tmp_path, [CLA]))["cla1_4_mismatches"] == 1


@pytest.mark.parametrize("edit,message", [
    (lambda r: r[:2] + r[3:], "1 of 512 cla1_4 rows missing"),
    (lambda r: r[:1] + r[2:], "1 of 512 kit rows missing"),
    (lambda r: r[:-1], "rows missing"),
    (lambda r: r + [r[5]], "a second time"),
    (lambda r: r[:18] + ["cla1_4 8 1e-9 0 1.2 0 x 0 0"] + r[19:], "'x' is no number"),
    (lambda r: r[:18] + ["cla1_4 8 nan 0 1.2 0 0 0 0"] + r[19:], "'nan' is no number"),
    (lambda r: r[:18] + ["cla1_4 8 1e-9 0 1.2 0 0 0"] + r[19:], "not `ADDER VECTOR"),
    (lambda r: r[:18] + ["cla9_4 8 1e-9 0 1.2 0 0 0 0"] + r[19:], "not `ADDER VECTOR"),
    (lambda r: r[:18] + ["cla1_4 512 1e-9 0 1.2 0 0 0 0"] + r[19:], "not below 512"),
    (lambda r: r[1:], "no `vdd VALUE` line"),
    (lambda r: [], "no `vdd VALUE` line"),
])
def test_garbled_adder_table_fails(tmp_path, edit, message):
    write(tmp_path, decks.ADDER_FILE, edit(adder_rows()))
    with pytest.raises(post.PostError, match=message):
        post.adder512(tmp_path, [CLA])


def test_missing_file_fails(tmp_path):
    with pytest.raises(post.PostError, match="cannot read"):
        post.adder512(tmp_path, [CLA])
    with pytest.raises(post.PostError, match="cannot read"):
        post.static(tmp_path, [CLA])


# static

def counts():
    mod = cells.get(CLA)
    return len(decks.legal_states(mod.INPUTS, mod.LEGAL)), len(decks.cell_walk(mod)) - 1


def static_rows(op_a=None, entry_a=None, wrong_hold=None):
    """Every state and hold at 1 nA with its outputs right, but for the currents given by index and
    one output of wrong_hold."""
    n_op, n_entry = counts()
    op_a, entry_a = op_a or {}, entry_a or {}
    mod = cells.get(CLA)
    walk = decks.cell_walk(mod)
    rows = [f"vdd {VDD}"]
    rows += [f"cla1_4 op {k} {op_a.get(k, 1e-9):.6g}" for k in range(n_op)]
    for j in range(1, n_entry + 1):
        values = dict(zip(mod.INPUTS, walk[j]))
        bits = [decks.evaluate(f, values) for f in mod.FUNCTIONS.values()]
        if j == wrong_hold:
            bits[-1] ^= 1
        rows.append(f"cla1_4 level {j} " + " ".join(f"{VDD * b:.5g}" for b in bits))
    rows += [f"cla1_4 entry {j} {entry_a.get(j, 1e-9):.6g}" for j in range(1, n_entry + 1)]
    return rows


def test_walk_outputs_against_the_function(tmp_path):
    write(tmp_path, decks.STATIC_FILE, static_rows())
    assert post.static(tmp_path, [CLA])["cla1_4_walk_mismatches"] == 0
    write(tmp_path, decks.STATIC_FILE, static_rows(wrong_hold=700))
    assert post.static(tmp_path, [CLA])["cla1_4_walk_mismatches"] == 1


@pytest.mark.parametrize("edit,message", [
    (lambda r: [w for w in r if not w.startswith("cla1_4 level 9 ")], "1 of 1458 cla1_4 level rows missing"),
    (lambda r: r + ["cla1_4 level 3 0 0 0"], "not `CELL level INDEX C1 C2 C3 C4`"),
    (lambda r: r + ["cla1_4 level 3 0 0 0 0"], "a second time"),
])
def test_garbled_level_rows_fail(tmp_path, edit, message):
    write(tmp_path, decks.STATIC_FILE, edit(static_rows()))
    with pytest.raises(post.PostError, match=message):
        post.static(tmp_path, [CLA])


@pytest.mark.parametrize("op_a,entry_a,figures", [
    ({3: 2e-9, 40: 5e-9}, {}, (5.0, 5.0, 1.0)),
    ({3: 5e-9, 40: 2e-9}, {}, (5.0, 5.0, 1.0)),
    ({}, {7: 2e-6, 900: 3e-6}, (3000.0, 1.0, 3000.0)),
    ({}, {7: 3e-6, 900: 2e-6}, (3000.0, 1.0, 3000.0)),
    ({0: 4e-9}, {1: 3e-9}, (4.0, 4.0, 3.0)),
    ({0: 3e-9}, {1: 4e-9}, (4.0, 3.0, 4.0)),
])
def test_static_takes_the_largest(tmp_path, op_a, entry_a, figures):
    write(tmp_path, decks.STATIC_FILE, static_rows(op_a, entry_a))
    got = post.static(tmp_path, [CLA])
    assert (got["cla1_4_max_na"], got["cla1_4_max_op_na"], got["cla1_4_max_entry_na"]) == \
        pytest.approx(figures)


def test_current_at_the_limit_prints_the_limit(tmp_path, capsys, monkeypatch):
    write(tmp_path, decks.STATIC_FILE, static_rows({5: 1.0e-7}))
    monkeypatch.setattr(decks, "cla_cells", lambda: [CLA])
    assert post.main(["static", "--dir", str(tmp_path)]) == 0
    assert "cla1_4_max_na = 100.000" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("edit,message", [
    (lambda r: r[:-1], "1 of 1458 cla1_4 entry rows missing"),
    (lambda r: r[:-700], "rows missing"),
    (lambda r: r[:1] + r[2:], "1 of 162 cla1_4 op rows missing"),
    (lambda r: r + ["cla1_4 entry 0 1e-9"], "out of order or a second time"),
    (lambda r: r + ["cla1_4 entry 1459 1e-9"], "not below 1459"),
    (lambda r: r + ["cla1_4 op 3 1e-9"], "a second time"),
    (lambda r: r[:-1] + ["cla1_4 entry 1458 nan?"], "is no number"),
    (lambda r: r[:40] + ["cla1_4 op 39 nan"] + r[41:], "is no number"),
    (lambda r: r + ["cla1_4 hold 12 1e-9"], "not `CELL op|entry"),
    (lambda r: r + [""], "not `CELL op|entry"),
])
def test_garbled_or_short_static_file_fails(tmp_path, edit, message):
    write(tmp_path, decks.STATIC_FILE, edit(static_rows()))
    with pytest.raises(post.PostError, match=message):
        post.static(tmp_path, [CLA])


def test_main_fails_with_a_message(tmp_path, capsys):
    assert post.main(["adder512", "--dir", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_main_needs_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["static"]) == 2
    assert "no run folder" in capsys.readouterr().err
