"""Gain runs shared between the loop and settle benches."""
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SHARED_RUN = ROOT / "model" / "shared_run.py"

DECK = """shared run test
.include {cells}
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 3n
meas tran vout find v(out) at=3n
print vout
write {name}.raw v(out)
.endc
.end
"""


def write_deck(folder, name, bench, resistor="1k"):
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text("* The cells of bench %s\nr2 out 0 %s\n" % (bench, resistor))
    deck = folder / (name + ".sp")
    deck.write_text(DECK.format(cells=cells, name=name))
    return deck


def run(deck, share):
    environment = dict(os.environ, EURILO_LOOP_SHARE=str(share))
    with open(deck.with_suffix(".log"), "w") as log:
        code = subprocess.call([sys.executable, str(SHARED_RUN), str(deck)], cwd=deck.parent,
                               stdout=log, stderr=subprocess.STDOUT, env=environment)
    return code, deck.with_suffix(".log").read_text()


def test_second_bench_reuses_the_run(tmp_path):
    share = tmp_path / "share"
    first = write_deck(tmp_path / "loop", "gain_test", "loop")
    second = write_deck(tmp_path / "settle", "gain_test", "settle")
    code, text = run(first, share)
    print(text)
    assert code == 0 and "vout" in text and "reused the run in" not in text
    code, reused = run(second, share)
    assert code == 0 and "reused the run in" in reused
    assert [line for line in text.splitlines() if line.startswith("vout")] == \
        [line for line in reused.splitlines() if line.startswith("vout")]
    assert (tmp_path / "settle" / "gain_test.raw").read_bytes() == \
        (tmp_path / "loop" / "gain_test.raw").read_bytes()


def test_other_cells_run_again(tmp_path):
    share = tmp_path / "share"
    first = write_deck(tmp_path / "loop", "gain_test", "loop")
    second = write_deck(tmp_path / "settle", "gain_test", "settle", resistor="2k")
    run(first, share)
    code, text = run(second, share)
    assert code == 0 and "reused the run in" not in text


def test_failed_run_is_not_kept(tmp_path):
    share = tmp_path / "share"
    deck = write_deck(tmp_path / "loop", "gain_test", "loop")
    deck.write_text(deck.read_text().replace("tran 10p 3n", "tran 10p 3n\nquit 3"))
    code, _ = run(deck, share)
    assert code != 0
    assert not list(share.glob("*/done"))
