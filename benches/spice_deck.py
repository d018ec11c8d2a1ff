"""Decks that a command bench runs itself, through the sign-off's header and netlist."""

import os
import re
import subprocess
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


class DeckError(Exception):
    pass


def inline(path, root=ROOT, depth=0):
    """The deck's lines with every $ROOT include written in place and $ROOT made absolute.

    ngspice does not expand $ROOT inside an included file, so the includes are inlined.
    """
    if depth > 5:
        raise DeckError(f"{path}: includes nest too deep")
    if not os.path.isfile(path):
        raise DeckError(f"{path}: no such file")
    lines = []
    with open(path) as text:
        for line in text.read().splitlines():
            found = INCLUDE.match(line.strip())
            if found:
                lines += inline(os.path.join(root, found.group(1)), root, depth + 1)
            else:
                lines.append(line.replace("$ROOT", root))
    return lines


def compose(deck, header, netlist, extra=(), root=ROOT):
    """Title, the header and netlist includes, extra lines, then the rest of the deck."""
    lines = inline(deck, root)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *extra] + lines[1:]) + "\n"


def spice_init():
    """The simulator settings of the sign-off's plain decks, with the project's [spice] init."""
    with open(os.path.join(ROOT, "signoff", "skalder.toml"), "rb") as text:
        config = tomllib.load(text)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]
    return lines + list(config.get("spice", {}).get("init", []))


def corner_files():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise DeckError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    return header, netlist


def run(folder, name, text):
    """Writes NAME.sp and .spiceinit in the folder, runs ngspice there and returns its log."""
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write("\n".join(spice_init()) + "\n")
    with open(os.path.join(folder, f"{name}.sp"), "w") as out:
        out.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    with open(log) as text_file:
        output = text_file.read()
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.MULTILINE):
        raise DeckError(f"ngspice failed on {name}.sp, see {log}")
    return output


def figure(text, name):
    """The value printed as 'name = number'; a missing, repeated or garbled line fails."""
    found = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise DeckError(f"expected one '{name} = ' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise DeckError(f"'{name} = {found[0]}' is not a number")
