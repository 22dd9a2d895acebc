import gzip

import pytest

from kauri import logic_records as lr


def record(**changes):
    base = {"state": 9, "pvt": 6, "acq": 20, "trk": 33, "integ": 33 << 12 | 5, "lock": 1, "lost": 0, "cal_fail": 0,
            "irq": 0, "slip": 0, "track_normal": 1, "dco_en": 1, "bias_en": 1, "div_rst_n": 1}
    base.update(changes)
    return base


def result(name, records):
    return {"name": name, "records": records}


def test_word_packs_fields_low_first():
    assert lr.word(record(state=1, pvt=0, acq=0, trk=0, integ=0, lock=0, track_normal=0, dco_en=0, bias_en=0,
                          div_rst_n=0)) == 1
    assert lr.word(record(state=0, pvt=0, acq=0, trk=1, integ=0, lock=0, track_normal=0, dco_en=0, bias_en=0,
                          div_rst_n=0)) == 1 << 13
    assert lr.fields(lr.word(record())) == record()


def test_word_refuses_a_field_that_does_not_fit():
    with pytest.raises(lr.RecordsError):
        lr.word(record(trk=64))
    with pytest.raises(lr.RecordsError):
        lr.word(record(integ=None))


def test_written_records_read_back_and_match(tmp_path):
    runs = [result("a", [record(), record(trk=34)]), result("b", [record(lock=0)])]
    lr.write(tmp_path / "r.txt.gz", runs, ["made by a test"])
    stored = lr.read(tmp_path / "r.txt.gz")
    assert list(stored) == ["a", "b"] and len(stored["a"]) == 2
    assert lr.differences(stored, runs) == []


def test_first_differing_cycle_and_field_are_named(tmp_path):
    lr.write(tmp_path / "r.txt.gz", [result("a", [record(), record(), record(integ=7)])], [])
    stored = lr.read(tmp_path / "r.txt.gz")
    now = [result("a", [record(), record(integ=9, trk=32), record()])]
    assert lr.differences(stored, now) == ["a: cycle 1, trk 33 to 32, integ 135173 to 9"]


def test_length_missing_and_extra_cases_are_differences(tmp_path):
    lr.write(tmp_path / "r.txt.gz", [result("a", [record(), record()]), result("b", [record()])], [])
    stored = lr.read(tmp_path / "r.txt.gz")
    found = lr.differences(stored, [result("a", [record()]), result("c", [record()])])
    assert found == ["a: 2 cycles recorded, 1 now", "c: not recorded", "b: recorded but not run"]


def test_garbled_or_cut_files_fail(tmp_path):
    (tmp_path / "plain.txt.gz").write_text("case a 1\n0\n")
    with pytest.raises(lr.RecordsError):
        lr.read(tmp_path / "plain.txt.gz")
    (tmp_path / "cut.txt.gz").write_bytes(gzip.compress(b"case a 3\n1\n2\n"))
    with pytest.raises(lr.RecordsError, match="2 of 3"):
        lr.read(tmp_path / "cut.txt.gz")
    (tmp_path / "bad.txt.gz").write_bytes(gzip.compress(b"case a 1\nzz\n"))
    with pytest.raises(lr.RecordsError, match="line 2"):
        lr.read(tmp_path / "bad.txt.gz")
    (tmp_path / "empty.txt.gz").write_bytes(gzip.compress(b"# nothing\n"))
    with pytest.raises(lr.RecordsError):
        lr.read(tmp_path / "empty.txt.gz")
    with pytest.raises(lr.RecordsError):
        lr.read(tmp_path / "missing.txt.gz")
