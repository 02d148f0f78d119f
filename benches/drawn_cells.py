"""Which cells the configuration draws, and whether the simulated netlist holds their extraction."""

import re
import tomllib
from pathlib import Path

CONFIG = Path("signoff/coil_pedestal.toml")


class DrawnError(Exception):
    pass


def drawn_cells(config_path=CONFIG):
    """Cells that the configuration gives a layout, from [library] or from a [[cell]] entry."""
    try:
        config = tomllib.loads(Path(config_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DrawnError("cannot read %s: %s" % (config_path, error))
    library = config.get("library", {})
    drawn = set()
    if library.get("layout"):
        drawn.update(library.get("cells", []))
    for entry in config.get("cell", []):
        name = entry.get("name")
        if "layout" in entry:
            if entry["layout"]:
                drawn.add(name)
            else:
                drawn.discard(name)
    return sorted(drawn)


def subcircuits(text):
    """Body lines of each .subckt, by name, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found, name, body = {}, None, []
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise DrawnError("a .subckt line without a name")
            name, body = words[1], []
        elif keyword == ".ends":
            if name is None:
                raise DrawnError(".ends without .subckt")
            found[name] = body
            name = None
        elif name is not None:
            body.append(words)
    if name is not None:
        raise DrawnError(".subckt %s has no .ends" % name)
    return found


def require_extracted(netlist_path, cells, schematic="spice/{cell}.spice"):
    """Fail unless each cell's subcircuit in the netlist is its extraction.

    An extraction names its devices afresh and carries wiring capacitors, so a body that uses
    any of the schematic's instance names, or holds no capacitor element, is the schematic.
    """
    try:
        netlist = subcircuits(Path(netlist_path).read_text())
    except OSError as error:
        raise DrawnError("cannot read the netlist %s: %s" % (netlist_path, error))
    for cell in cells:
        body = netlist.get(cell)
        if body is None:
            raise DrawnError("the netlist %s holds no %s, whose layout the configuration names"
                             % (netlist_path, cell))
        drawn_names = {words[0].lower() for words in body}
        try:
            schematic_body = subcircuits(Path(schematic.format(cell=cell)).read_text()).get(cell, [])
        except OSError as error:
            raise DrawnError("cannot read the schematic of %s: %s" % (cell, error))
        shared = drawn_names & {words[0].lower() for words in schematic_body}
        if shared or not any(name.startswith("c") for name in drawn_names):
            raise DrawnError("%s in %s is its schematic, not the extraction of its layout"
                             % (cell, netlist_path))
