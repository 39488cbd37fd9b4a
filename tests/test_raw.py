import pytest

from smitx import raw, spice

DECK = """divider
v1 in 0 pwl(0 0 1n 2)
r1 in out 1k
r2 out 0 3k
.control
set filetype={kind}
tran 0.1n 1n
write {name} v(in) v(out)
ac lin 3 1meg 3meg
.endc
.end
"""


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_raw_reads_what_ngspice_wrote(tmp_path, kind):
    spice.run(DECK.format(kind=kind, name="out.raw"), tmp_path, name="divider")
    data = raw.read(tmp_path / "out.raw")
    assert set(data) >= {"time", "v(in)", "v(out)"}
    assert data["v(in)"][-1] == pytest.approx(2.0, rel=1e-6)
    assert data["v(out)"][-1] == pytest.approx(1.5, rel=1e-6)
    assert data["time"][-1] == pytest.approx(1e-9, rel=1e-6)


def test_raw_rejects_a_cut_file(tmp_path):
    spice.run(DECK.format(kind="binary", name="out.raw"), tmp_path, name="divider")
    whole = (tmp_path / "out.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(whole[: len(whole) - 40])
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "cut.raw")


def test_raw_rejects_missing_and_garbage(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw")
    (tmp_path / "junk.raw").write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "junk.raw")
