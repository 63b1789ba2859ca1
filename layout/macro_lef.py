# Macro abstract

import os
import re
from pathlib import Path

LEF_LAYER = {(68, 20): "met1", (69, 20): "met2", (70, 20): "met3", (71, 20): "met4"}
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_LEF = KIT / "lef" / "sky130_fd_sc_hd.lef"
KIT_SPICE = KIT / "spice" / "sky130_fd_sc_hd.spice"


class AbstractError(Exception):
    pass


def statements(path, seen=()):
    """SPICE statements of a file and its includes, continuation lines joined."""
    path = Path(path).resolve()
    if path in seen:
        raise AbstractError(f"{path} includes itself")
    if not path.is_file():
        raise AbstractError(f"missing netlist {path}")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line.split("$")[0].strip())
    result = []
    for statement in joined:
        words = statement.split()
        if words[0].lower() == ".include":
            result += statements(path.parent / words[1].strip('"'), seen + (path,))
        else:
            result.append(statement)
    return result


def subcircuits(statement_list):
    """Ports and instance lines of every .subckt."""
    cells, current = {}, None
    for statement in statement_list:
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = {"ports": [w for w in words[2:] if "=" not in w], "instances": []}
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            parameters = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            cells[current]["instances"].append((nodes[:-1], nodes[-1], parameters))
    return cells


def kit_pins():
    """Antenna areas of the kit cells' pins from the kit's LEF."""
    if not KIT_LEF.is_file():
        raise AbstractError(f"missing kit LEF {KIT_LEF}")
    pins, macro, pin = {}, None, None
    for line in KIT_LEF.read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            macro = words[1]
        elif words[:1] == ["PIN"] and macro:
            pin = words[1]
        elif words[:1] in (["ANTENNAGATEAREA"], ["ANTENNADIFFAREA"]) and macro and pin:
            kind = "gate" if words[0] == "ANTENNAGATEAREA" else "diff"
            pins.setdefault((macro, pin), {"gate": 0.0, "diff": 0.0})[kind] += float(words[1])
    return pins


def value(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([unpm]?)", text.lower())
    if not match:
        raise AbstractError(f"unreadable size '{text}'")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def antenna_areas(schematic, top):
    """Gate and diffusion area in um2 that each port of top reaches, through every level."""
    cells = subcircuits(statements(schematic))
    cells.update({name: {"ports": ports, "instances": None} for name, ports in kit_ports().items()
                  if name not in cells})
    lef = kit_pins()
    areas = {port: {"gate": 0.0, "diff": 0.0} for port in cells[top]["ports"]}

    # walk down from each port, adding the devices and kit pins it meets
    def walk(cell, net, port):
        for nodes, name, parameters in cells[cell]["instances"]:
            if net not in nodes:
                continue
            if name.startswith("sky130_fd_pr__") and ("fet" in name):
                drain, gate, source, _ = nodes
                # w and l in the kit's device subcircuits are in um
                width, length = value(parameters["w"]), value(parameters["l"])
                fingers = value(parameters.get("nf", "1"))
                if gate == net:
                    areas[port]["gate"] += width * length * fingers
                for side, key in ((drain, "ad"), (source, "as")):
                    if side == net:
                        areas[port]["diff"] += value(parameters[key]) if key in parameters else 0.0
            elif name.startswith("sky130_fd_pr__"):
                continue
            elif cells.get(name, {}).get("instances") is None:
                if name not in cells:
                    raise AbstractError(f"no subcircuit {name}")
                for pin, node in zip(cells[name]["ports"], nodes):
                    if node == net:
                        found = lef.get((name, pin), {"gate": 0.0, "diff": 0.0})
                        areas[port]["gate"] += found["gate"]
                        areas[port]["diff"] += found["diff"]
            else:
                for inner, node in zip(cells[name]["ports"], nodes):
                    if node == net:
                        walk(name, inner, port)

    for port in areas:
        walk(top, port, port)
    return areas


def kit_ports():
    if not KIT_SPICE.is_file():
        raise AbstractError(f"missing kit netlist {KIT_SPICE}")
    return {name: cell["ports"] for name, cell in subcircuits(statements(KIT_SPICE)).items()}


def rect_text(box):
    x0, y0, x1, y1 = box
    return f"RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;"


def write_lef(path, name, size, pins, obstructions):
    """pins: name -> dict(direction, use, shapes [(layer, box)], gate, diff)."""
    width, height = size
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
    for pin, entry in pins.items():
        lines += [f"  PIN {pin}", f"    DIRECTION {entry['direction']} ;", f"    USE {entry['use']} ;"]
        if entry["use"] == "POWER" or entry["use"] == "GROUND":
            lines.append("    SHAPE ABUTMENT ;")
        if entry.get("gate"):
            lines.append(f"    ANTENNAGATEAREA {entry['gate']:.4f} ;")
        if entry.get("diff"):
            lines.append(f"    ANTENNADIFFAREA {entry['diff']:.4f} ;")
        lines.append("    PORT")
        for layer, box in entry["shapes"]:
            lines += [f"      LAYER {layer} ;", f"        {rect_text(box)}"]
        lines += ["    END", f"  END {pin}"]
    lines.append("  OBS")
    for layer, boxes in obstructions.items():
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {rect_text(box)}" for box in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
