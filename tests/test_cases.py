import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import cases  # noqa: E402
import logic  # noqa: E402


def make_ip(root, files):
    for name, text in files.items():
        path = root / "ip" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_digest_follows_contents_and_names_not_git(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    make_ip(first, {"lpf.sp": "xr1 a b r l=4.37\n", "models/coil.sp": "l1 a b 1n\n"})
    make_ip(second, {"models/coil.sp": "l1 a b 1n\n", "lpf.sp": "xr1 a b r l=4.37\n"})
    assert cases.ip_digest(first) == cases.ip_digest(second)
    assert len(cases.ip_digest(first)) == 64
    (second / "ip" / "lpf.sp").write_text("xr1 a b r l=7.34\n")
    assert cases.ip_digest(first) != cases.ip_digest(second)
    (second / "ip" / "lpf.sp").rename(second / "ip" / "lpf2.sp")
    (second / "ip" / "lpf2.sp").write_text("xr1 a b r l=4.37\n")
    assert cases.ip_digest(first) != cases.ip_digest(second)


def test_digest_keeps_files_apart(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    make_ip(first, {"a.sp": "xy", "b.sp": "z"})
    make_ip(second, {"a.sp": "x", "b.sp": "yz"})
    assert cases.ip_digest(first) != cases.ip_digest(second)


def test_digest_of_no_ip_fails(tmp_path):
    with pytest.raises(cases.CaseError):
        cases.ip_digest(tmp_path)


def test_header_digest_needs_exactly_one():
    line = "# ip sha256 " + "ab" * 32
    assert cases.header_digest(line + "\na 1\n") == "ab" * 32
    with pytest.raises(cases.CaseError):
        cases.header_digest("a 1\n")
    with pytest.raises(cases.CaseError):
        cases.header_digest(line + "\n" + line + "\n")
    with pytest.raises(cases.CaseError):
        cases.header_digest("# ip sha256 1234\n")


def test_check_current(tmp_path):
    make_ip(tmp_path, {"lpf.sp": "r1 a b 1k\n"})
    case = tmp_path / "logic_tt.case"
    case.write_text(f"# ip sha256 {cases.ip_digest(tmp_path)}\na 1\n")
    cases.check_current(case, tmp_path)
    (tmp_path / "ip" / "lpf.sp").write_text("r1 a b 2k\n")
    with pytest.raises(cases.CaseError, match="rewrite"):
        cases.check_current(case, tmp_path)
    with pytest.raises(cases.CaseError):
        cases.check_current(tmp_path / "none.case", tmp_path)


def test_logic_bench_fails_on_a_stale_case(tmp_path, monkeypatch):
    make_ip(tmp_path, {"lpf.sp": "r1 a b 1k\n"})
    folder = tmp_path / "tests" / "cases"
    folder.mkdir(parents=True)
    for corner in logic.CORNERS:
        (folder / f"logic_{corner}.case").write_text(f"# ip sha256 {cases.ip_digest(tmp_path)}\na 1\n")
    (tmp_path / "ip" / "lpf.sp").write_text("r1 a b 2k\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    with pytest.raises(logic.BenchError, match="logic_tt.case"):
        logic.main()
