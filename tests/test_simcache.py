"""Shared simulator runs"""

import threading

import pytest

from bustar import simcache, waves

DECK = """* rc step
.include {header}
v1 in 0 pwl(0 0 1n {{vdd}})
r1 in out 1k
c1 out 0 {{1p*wires}}
.control
set wr_singlescale
set wr_vecnames
tran 10p 8n
wrdata {name}.txt v(out)
echo BUSTAR_DONE
.endc
.end
"""


def header(folder, wires=1):
    path = folder / "header.spice"
    path.write_text(f".param vdd=0.7\n.param wires={wires}\n")
    return path


def write(folder, name="rc", wires=1, text=DECK):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text.format(header=header(folder, wires), name=name))
    return deck


@pytest.fixture
def shared(tmp_path, monkeypatch):
    monkeypatch.setenv(simcache.VARIABLE, str(tmp_path / "cache"))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    return tmp_path


def test_same_deck_in_two_folders_shares_a_key(shared):
    first = write(shared / "lock" / "tt")
    second = write(shared / "model" / "tt")
    assert simcache.deck_key(first) == simcache.deck_key(second)


def test_changed_include_or_text_changes_the_key(shared):
    base = simcache.deck_key(write(shared / "a"))
    assert simcache.deck_key(write(shared / "b", wires=2)) != base
    assert simcache.deck_key(write(shared / "c", text=DECK.replace("1k", "2k"))) != base
    assert simcache.deck_key(write(shared / "d", name="other")) != base


def test_second_run_copies_the_first(shared):
    first = write(shared / "one")
    second = write(shared / "two")
    waves.run_ngspice(first)
    assert len(list((shared / "cache").glob("*/done"))) == 1
    spent = waves.cpu_minutes()
    waves.run_ngspice(second)
    assert waves.cpu_minutes() == spent
    assert (second.parent / "rc.txt").read_text() == (first.parent / "rc.txt").read_text()
    wave = waves.read_wrdata(second.parent / "rc.txt")
    assert wave["v(out)"][-1] == pytest.approx(0.7, abs=0.02)


def test_different_load_runs_again(shared):
    waves.run_ngspice(write(shared / "one"))
    slow = write(shared / "two", wires=2)
    waves.run_ngspice(slow)
    assert len(list((shared / "cache").glob("*/done"))) == 2
    # Twice the capacitance, so the output lags the single load at 1 ns
    one = waves.read_wrdata(shared / "one" / "rc.txt")
    two = waves.read_wrdata(slow.parent / "rc.txt")
    at = lambda wave: wave["v(out)"][abs(wave["time"] - 1.5e-9).argmin()]
    assert at(two) < at(one)


def test_failed_run_is_not_kept(shared):
    broken = write(shared / "one", text=DECK.replace("echo BUSTAR_DONE\n", ""))
    with pytest.raises(waves.MeasurementError):
        waves.run_ngspice(broken)
    assert not list((shared / "cache").glob("*/done"))


def test_without_the_variable_nothing_is_kept(tmp_path, monkeypatch):
    monkeypatch.delenv(simcache.VARIABLE, raising=False)
    waves.run_ngspice(write(tmp_path / "one"))
    assert simcache.root() is None
    assert not (tmp_path / "cache").exists()


def test_runs_at_once_share_one_simulation(shared):
    decks = [write(shared / f"bench{index}") for index in range(3)]
    threads = [threading.Thread(target=waves.run_ngspice, args=(deck,)) for deck in decks]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(list((shared / "cache").glob("*/done"))) == 1
    texts = {(deck.parent / "rc.txt").read_text() for deck in decks}
    assert len(texts) == 1


def test_comment_lines_of_an_included_netlist_change_no_key(shared):
    decks = []
    for bench in ("lock", "model"):
        folder = shared / bench
        folder.mkdir()
        cells = folder / "cells.spice"
        cells.write_text(f"* The cells of bench {bench}\n.subckt load a\nc1 a 0 1p\n.ends\n")
        decks.append(write(folder, text=DECK.replace(".include {header}", ".include {header}\n.include " + str(cells))))
    assert simcache.deck_key(decks[0]) == simcache.deck_key(decks[1])
    cells = shared / "model" / "cells.spice"
    cells.write_text(cells.read_text().replace("1p", "2p"))
    assert simcache.deck_key(decks[0]) != simcache.deck_key(decks[1])


def test_only_the_decks_own_files_are_kept(shared):
    deck = write(shared / "one")
    before = simcache.snapshot(deck.parent)
    (deck.parent / "rc.txt").write_text("wave\n")
    (deck.parent / "rc.log").write_text("log\n")
    (deck.parent / "other.txt").write_text("another worker's file\n")
    entry = simcache.Entry(shared / "cache", "key")
    (shared / "cache").mkdir()
    simcache.store(entry, deck, before)
    assert (entry.folder / "files").read_text().split() == ["rc.log", "rc.txt"]
    assert entry.ready and entry.origin == str(deck)
