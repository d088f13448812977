"""The compiled libraries that the model's decks load, checked against their sources."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = "build/model/vco.osdi"
COSIM = "build/cosim/rungyro_cosim.so"
LOGIC_LIST = "rtl/rungyro_logic.f"


class LibraryError(RuntimeError):
    pass


def sources(library, root=ROOT):
    """The files that a library is built from, as the Makefile builds it."""
    root = Path(root)
    if library == OSDI:
        return [root / "model" / "vco.va"]
    if library == COSIM:
        listed = (root / LOGIC_LIST).read_text().split()
        return [root / "rtl" / "rungyro_cosim.v", root / LOGIC_LIST] + [root / name for name in listed]
    raise LibraryError(f"no library {library}")


def problems(libraries=(OSDI, COSIM), root=ROOT):
    """What is wrong with each library: missing, or older than one of its sources."""
    found = []
    for library in libraries:
        built = Path(root) / library
        target = "model-osdi" if library == OSDI else "logic-cosim"
        if not built.is_file():
            found.append(f"{library} is missing: run make {target}")
            continue
        try:
            newer = [path for path in sources(library, root) if path.stat().st_mtime > built.stat().st_mtime]
        except FileNotFoundError as exc:
            found.append(f"a source of {library} is missing: {exc.filename}")
            continue
        if newer:
            names = ", ".join(str(path.relative_to(root)) for path in newer)
            found.append(f"{library} is older than {names}: run make {target}")
    return found


def require_fresh(libraries=(OSDI, COSIM), root=ROOT):
    found = problems(libraries, root)
    if found:
        raise LibraryError("; ".join(found))
