# ngspice runs that share a folder

from akims import measure

DECK = """* two resistors
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
print v(b)
.endc
.end
"""


def test_shared_folder_keeps_its_spiceinit(tmp_path):
    measure.run_ngspice(DECK, tmp_path, "first")
    init = tmp_path / ".spiceinit"
    before = init.stat().st_ino
    measure.run_ngspice(DECK, tmp_path, "second")
    print(f".spiceinit inode {before} after the first run, {init.stat().st_ino} after the second")
    assert init.stat().st_ino == before
    assert init.read_text() == measure.SPICEINIT


def test_stale_spiceinit_is_replaced_whole(tmp_path):
    init = tmp_path / ".spiceinit"
    init.write_text("set ngbehavior=ps\n")
    text = measure.run_ngspice(DECK, tmp_path, "stale")
    print(f".spiceinit now reads {init.read_text()!r}")
    assert init.read_text() == measure.SPICEINIT
    assert "hs a" in text or "hsa" in text.lower().replace(" ", "")
    assert not list(tmp_path.glob(".spiceinit.*"))
