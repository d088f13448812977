import os

import pytest

from rungyro import libraries


def tree(root, built_at=200.0, source_at=100.0):
    """A project with both libraries and their sources, each file given its modification time."""
    files = {libraries.OSDI: built_at, libraries.COSIM: built_at, "model/vco.va": source_at,
             "rtl/rungyro_cosim.v": source_at, libraries.LOGIC_LIST: source_at,
             "rtl/a.sv": source_at, "rtl/b.sv": source_at}
    for name, when in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("rtl/a.sv\nrtl/b.sv\n" if name == libraries.LOGIC_LIST else "x\n")
        os.utime(path, (when, when))
    return root


def test_libraries_newer_than_their_sources_pass(tmp_path):
    root = tree(tmp_path)
    assert libraries.problems(root=root) == []
    libraries.require_fresh(root=root)


def test_a_library_older_than_one_source_fails_and_names_it(tmp_path):
    root = tree(tmp_path)
    os.utime(root / "rtl/b.sv", (300.0, 300.0))
    found = libraries.problems(root=root)
    assert found == [f"{libraries.COSIM} is older than rtl/b.sv: run make logic-cosim"]
    with pytest.raises(libraries.LibraryError, match="rtl/b.sv"):
        libraries.require_fresh(root=root)
    # the oscillator alone is still fresh
    libraries.require_fresh([libraries.OSDI], root=root)
    os.utime(root / "model/vco.va", (300.0, 300.0))
    with pytest.raises(libraries.LibraryError, match="make model-osdi"):
        libraries.require_fresh([libraries.OSDI], root=root)


def test_a_missing_library_or_source_fails(tmp_path):
    root = tree(tmp_path)
    (root / libraries.OSDI).unlink()
    (root / "rtl/a.sv").unlink()
    found = libraries.problems(root=root)
    assert found[0] == f"{libraries.OSDI} is missing: run make model-osdi"
    assert "rtl/a.sv" in found[1]
