"""Figures of kuriv.post from bench files: counts, the level band, maxima, and refused files."""
import pytest

from kuriv import cells, decks, post

CLA = "kuriv_cla1_4"
VDD = 1.2


def adder_rows(wrong_vector=None):
    mod = cells.get(CLA)
    rows = [f"vdd {VDD}"]
    for n in range(decks.VECTORS):
        expected = decks.adder_expected(mod, n)
        levels = [expected[o] for o in decks.adder_outputs(mod)]
        if n == wrong_vector:
            levels[-1] ^= 1
        rows.append("cla1_4 %d %s" % (n, " ".join("%.5g" % (VDD * b) for b in levels)))
    return rows


def write(tmp_path, name, rows):
    (tmp_path / name).write_text("\n".join(rows) + "\n")
    return tmp_path


def test_correct_adder_table_has_no_mismatch(tmp_path):
    write(tmp_path, decks.ADDER_FILE, adder_rows())
    assert post.adder512(tmp_path, [CLA]) == {"cla1_4_mismatches": 0}


def test_one_wrong_carry_is_one_mismatch(tmp_path):
    write(tmp_path, decks.ADDER_FILE, adder_rows(wrong_vector=300))
    assert post.adder512(tmp_path, [CLA]) == {"cla1_4_mismatches": 1}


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
    words = rows[1 + 7].split()
    words[2] = "0.6"
    rows[1 + 7] = " ".join(words)
    write(tmp_path, decks.ADDER_FILE, rows)
    assert post.adder512(tmp_path, [CLA]) == {"cla1_4_mismatches": 1}


@pytest.mark.parametrize("edit,message", [
    (lambda r: r[:1] + r[1:100] + r[101:], "1 of 512 cla1_4 rows missing"),
    (lambda r: r[:-1], "rows missing"),
    (lambda r: r + [r[5]], "a second time"),
    (lambda r: r[:9] + ["cla1_4 8 1.2 0 x 0 0"] + r[10:], "'x' is no number"),
    (lambda r: r[:9] + ["cla1_4 8 1.2 0 0 0"] + r[10:], "not `CELL VECTOR"),
    (lambda r: r[:9] + ["cla9_4 8 1.2 0 0 0 0"] + r[10:], "not `CELL VECTOR"),
    (lambda r: r[:9] + ["cla1_4 512 1.2 0 0 0 0"] + r[10:], "not below 512"),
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
