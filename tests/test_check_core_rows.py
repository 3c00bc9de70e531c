"""tools/check_core_rows against values files with known answers."""
import importlib.machinery
import importlib.util
import os

HERE = os.path.dirname(__file__)
PATH = os.path.join(HERE, "..", "tools", "check_core_rows")
loader = importlib.machinery.SourceFileLoader("check_core_rows", PATH)
spec = importlib.util.spec_from_loader("check_core_rows", loader)
check_core_rows = importlib.util.module_from_spec(spec)
loader.exec_module(check_core_rows)

CONFIG = os.path.join(HERE, "..", "signoff", "encoder_core.toml")
CORNERS = ("tt", "ss_cold", "ff_hot")


def values(tmp_path, rows):
    path = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{name},{corner},{value},mV,schematic" for name, corner, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def good_rows():
    return ([("v0", c, 49.5) for c in CORNERS] + [("v0_ripple", c, 49.3) for c in CORNERS]
            + [("ripple_quiet", c, 0) for c in CORNERS])


def test_met_rows_pass(tmp_path):
    assert check_core_rows.check(CONFIG, values(tmp_path, good_rows())) == []


def test_out_of_limits_fails_either_side(tmp_path):
    for bad in (43.9, 56.1):
        rows = [r if r[:2] != ("v0", "ss_cold") else ("v0", "ss_cold", bad) for r in good_rows()]
        failures = check_core_rows.check(CONFIG, values(tmp_path, rows))
        assert len(failures) == 1 and "v0 at ss_cold" in failures[0]
    rows = [r if r[:2] != ("ripple_quiet", "tt") else ("ripple_quiet", "tt", 1) for r in good_rows()]
    assert len(check_core_rows.check(CONFIG, values(tmp_path, rows))) == 1


def test_missing_corner_or_file_fails(tmp_path):
    rows = [r for r in good_rows() if r[:2] != ("v0_ripple", "ff_hot")]
    assert check_core_rows.check(CONFIG, values(tmp_path, rows)) == ["v0_ripple at ff_hot: no value"]
    assert check_core_rows.main(["check_core_rows", CONFIG, str(tmp_path / "none.csv")]) == 1


def test_garbled_value_fails(tmp_path):
    rows = good_rows()
    rows[0] = ("v0", "tt", "4x.5")
    assert check_core_rows.main(["check_core_rows", CONFIG, values(tmp_path, rows)]) == 1


def test_nan_or_infinite_value_fails(tmp_path):
    for bad in ("nan", "inf", "-inf"):
        rows = [r if r[:2] != ("v0", "tt") else ("v0", "tt", bad) for r in good_rows()]
        failures = check_core_rows.check(CONFIG, values(tmp_path, rows))
        assert len(failures) == 1 and "v0 at tt" in failures[0]
