import contextlib
import fcntl
import hashlib
import os
import pathlib
import re
import shutil

from benches import hierarchy as wiring


# SHARED RECORDS
# The detector, model, model_eye, short and lane benches of a sign-off run simulate some of the
# same decks at a corner (the detector's settling, the long cable's front end and its PRBS7 run),
# and a deck always gives the same record. The first run that needs a record makes it, and the
# others wait for it and copy its files from a folder beside the run folders.
SHARED_FOLDER = "shared"
FAULTS_FOLDER = "faults"
ORIGIN_FILE = "origin.txt"  # the run folder that made a shared record


def shared_root(env):
    """The folder that the runs of one sign-off run share, OUT/shared for a run in
    OUT/spec/BENCH/POINT, or None for a run outside that layout."""
    if not env.get("SIGNOFF_DIR"):
        return None
    run = pathlib.Path(env["SIGNOFF_DIR"]).resolve()
    if len(run.parents) < 3 or run.parents[1].name != "spec":
        return None
    return run.parents[2] / SHARED_FOLDER


def parent_root(root):
    """The shared folder of the sign-off run whose planted fault reruns rows in OUT/faults/NAME/run,
    for that rerun's own shared folder, or None. The rerun's patch leaves most decks as they were,
    and those keys find the records that the whole run made before its faults."""
    if len(root.parents) < 4 or root.parents[2].name != FAULTS_FOLDER:
        return None
    return root.parents[3] / SHARED_FOLDER


def instance_cell(statement):
    """The subcircuit that an instance statement names, in lower case, or None."""
    fields = statement.split()
    if not fields[0].lower().startswith("x"):
        return None
    while len(fields) > 2 and "=" in fields[-1]:
        fields.pop()
    return fields[-1].lower()


def used_subcircuits(statements, library):
    """The statements of the library's subcircuits that statements instantiate, directly or
    through one another, and the library's statements outside any subcircuit. As in ngspice, the
    first definition of a name counts."""
    blocks, loose, name, body = {}, [], None, None
    for statement in library:
        keyword = statement.split()[0].lower()
        if keyword == ".subckt":
            name, body = statement.split()[1].lower(), [statement]
        elif keyword == ".ends":
            if body is None:
                raise ValueError(".ends outside a subcircuit")
            blocks.setdefault(name, body + [statement])
            name = body = None
        elif body is not None:
            body.append(statement)
        else:
            loose.append(statement)
    if body is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    used, pending = {}, [instance_cell(statement) for statement in statements]
    while pending:
        cell = pending.pop()
        if cell in blocks and cell not in used:
            used[cell] = blocks[cell]
            pending += [instance_cell(statement) for statement in blocks[cell]]
    return loose + [statement for cell in sorted(used) for statement in used[cell]]


def deck_key(env, texts, recipe):
    """A digest of what the decks simulate: their own statements and those of the files that they
    include, of the corner's header only the lines that bear on them, and of the bench's netlist
    only the subcircuits that they use, with ngspice's start-up file and the recipe.

    The header of a run on a row's sweep holds the swept parameter (.param cable_db=16, say), which
    no deck here reads, so a header .param whose name signoff also passes as SIGNOFF_<NAME> and that
    nothing else names is left out.
    """
    header = pathlib.Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).resolve()
    own, header_lines, library = [], [], []
    for text in texts:
        for statement in wiring._statements(text):
            if not statement.lower().startswith(".include"):
                own.append(statement)
                continue
            path = pathlib.Path(statement.split(None, 1)[1].strip().strip("\"'")).resolve()
            if path == header:
                header_lines = wiring._statements(header.read_text())
            elif path == netlist:
                library = wiring._statements(netlist.read_text())
            else:
                own += wiring._statements(path.read_text())
    cells = used_subcircuits(own, library)
    named = " ".join(own + cells).lower()
    swept = {key[len("SIGNOFF_"):].lower() for key in os.environ if key.startswith("SIGNOFF_")}

    def bears(line):
        match = re.match(r"\.param\s+(\w+)\s*=", line, re.I)
        return not (match and match.group(1).lower() in swept
                    and not re.search(rf"\b{re.escape(match.group(1).lower())}\b", named))

    # The start-up file's source path names the checkout, which a planted fault's copy moves. The
    # decks include files by whole path and their contents are read above, so it is left out.
    start_up = pathlib.Path(os.environ.get("SPICE_USERINIT_DIR", "/nonexistent")) / ".spiceinit"
    start_up_lines = [line for line in (start_up.read_text().splitlines() if start_up.is_file() else [])
                      if "sourcepath" not in line]
    parts = [*own, "* HEADER", *filter(bears, header_lines), "* CELLS", *cells, "* START-UP",
             *start_up_lines, "* RECIPE", recipe]
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()[:32]


def copy_entry(entry, folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    for name in (*names, ORIGIN_FILE):
        shutil.copyfile(entry / name, folder / name)


@contextlib.contextmanager
def shared_files(env, texts, recipe, folder, names):
    """Yield True once the files names that another run made from the decks texts and recipe
    are copied into folder. Otherwise yield False and share the files that the caller then makes
    in folder, unless it fails, while the other runs that need them wait. A planted fault's rerun
    first looks among the whole run's records, which were complete before its faults. Outside
    signoff's layout, yield False."""
    root = shared_root(env)
    folder = pathlib.Path(folder)
    if root is None:
        yield False
        return
    key = deck_key(env, texts, recipe)
    parent = parent_root(root)
    if parent is not None and (parent / key).is_dir():
        copy_entry(parent / key, folder, names)
        yield True
        return
    root.mkdir(parents=True, exist_ok=True)
    entry = root / key
    with open(root / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if entry.is_dir():
            copy_entry(entry, folder, names)
            yield True
            return
        yield False
        # A record appears whole or not at all, as the folder is renamed into place.
        partial = root / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        for name in names:
            shutil.copyfile(folder / name, partial / name)
        (partial / ORIGIN_FILE).write_text(f"{folder.resolve()}\n")
        partial.rename(entry)
