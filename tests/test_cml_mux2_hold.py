import importlib.util
import pathlib
import shutil
import subprocess

from smitx import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "blocks" / "cml_mux2.sp"
BLEED_BUG = ROOT / "tests" / "cases" / "cml_mux2_bleed.patch"

spec = importlib.util.spec_from_file_location("crossed", ROOT / "benches" / "crossed.py")
crossed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed)

CROSSING = "slow_devices_fast_passives"
AFTER_EDGE_PS = 100


def hold_deck(after_edge_ps):
    """The bench's circuit with its data changing after the sampling edge, and the bench's own
    check of the twelve bits of one short run."""
    text = BENCH.read_text()
    circuit = text[:text.index(".control")]
    assert ".param tfirst=1.3125n lag=-400p" in circuit
    circuit = circuit.replace("lag=-400p", f"lag={after_edge_ps - 800}p")
    control = text[text.index(".control"):]
    composes = [line for line in control.splitlines() if line.startswith("compose ")]
    check = control[control.index("    linearize v(outp) v(outn)"):control.index("    if wrong > 0")]
    lines = ["save v(outp) v(outn)", "let tfirst = 1.3125n", "let ui = 400p", "tran 0.5p 6.4n 0 1p"]
    return "\n".join([circuit, ".control", *composes, *lines, check, "print wrong", ".endc"])


def wrong_bits(folder, cell_text, monkeypatch):
    header = folder / "header.sp"
    header.write_text(spice.header(CROSSING, crossed.CROSSINGS[CROSSING]))
    netlist = folder / "cells.sp"
    netlist.write_text(cell_text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    body = hold_deck(AFTER_EDGE_PS)
    title, rest = body.split("\n", 1)
    deck = spice.wrap(rest, "typ", title=title, levels=False)
    return spice.figures(spice.run(deck, folder, name="hold"))["wrong"]


def test_masters_hold_against_the_data_at_the_crossing(tmp_path, monkeypatch):
    assert wrong_bits(tmp_path, (ROOT / "ip" / "cml_mux2.sp").read_text(), monkeypatch) == 0


def test_the_earlier_bleed_loses_the_held_bit(tmp_path, monkeypatch):
    copy = tmp_path / "copy"
    (copy / "ip").mkdir(parents=True)
    shutil.copy(ROOT / "ip" / "cml_mux2.sp", copy / "ip" / "cml_mux2.sp")
    subprocess.run(["git", "apply", str(BLEED_BUG)], cwd=copy, check=True)
    assert wrong_bits(tmp_path, (copy / "ip" / "cml_mux2.sp").read_text(), monkeypatch) > 0


def test_hold_deck_reads_the_bench():
    deck = hold_deck(AFTER_EDGE_PS)
    assert "lag=-700p" in deck and "compose pa values" in deck and "let seg =" in deck
