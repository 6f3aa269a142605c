import pytest

from lockin import decks


CLEAN_LOG = "Note: Compatibility modes selected: hs a\nCircuit: * a deck\nNo. of Data Rows : 10\n"


def test_a_clean_log_passes():
    decks.check_log("run", 0, CLEAN_LOG)


@pytest.mark.parametrize("line", [
    "Note: No compatibility mode selected!",
    "Note: Transient op finished successfully",
    "Error: time reversal (0.191000017->0.1910000147) in Icarus Shim VPI!",
    "Error: no such vector v(out_p)",
])
def test_a_log_that_voids_the_run_fails(line):
    with pytest.raises(decks.BenchError):
        decks.check_log("run", 0, CLEAN_LOG + line + "\n")


def test_a_nonzero_exit_fails():
    with pytest.raises(decks.BenchError, match="exited with 1"):
        decks.check_log("run", 1, CLEAN_LOG)


def test_spiceinit_is_written_whole_and_left_alone_when_it_matches(tmp_path):
    path = tmp_path / ".spiceinit"
    path.write_text("set num_threads=8\n")
    decks.write_spiceinit(tmp_path)
    assert path.read_text() == decks.SPICEINIT
    assert "set num_threads=1" in path.read_text()
    before = path.stat().st_mtime_ns
    decks.write_spiceinit(tmp_path)
    assert path.stat().st_mtime_ns == before
    assert sorted(p.name for p in tmp_path.iterdir()) == [".spiceinit"]
