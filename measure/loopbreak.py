"""Loop breaks in a copy of the extracted core"""
import os
import re
import shutil
import subprocess
from dataclasses import dataclass

from measure.extract import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.I)
ERROR = re.compile(r"^\s*(Error|.*simulation\(s\) aborted)", re.I | re.M)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.I)


class LoopBreakError(MeasureError):
    """A break whose devices in the extracted netlist are not the schematic's."""


@dataclass(frozen=True)
class Break:
    """The gates of one schematic device's fingers, moved to a new port of the copy.

    The fingers are the extracted devices of the given model whose gate is net gate and whose
    two diffusion nets are the pair diffusion, in either order. The schematic line of
    instance in the file schematic gives their number (ng) and total width (w).
    """
    port: str
    gate: str
    diffusion: tuple
    model: str
    schematic: str
    instance: str


def value(text):
    """A SPICE number with its scale suffix (7.5u, 1meg) as a float."""
    found = NUMBER.match(text.strip())
    if not found:
        raise LoopBreakError(f"{text!r} is not a number")
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """The netlist's lines with '+' continuations joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parameters(tokens):
    return {key.lower(): val for key, _, val in (t.partition("=") for t in tokens if "=" in t)}


def schematic_fingers(path, instance):
    """The finger count (ng, 1 when absent) and total width (m) of one device in a schematic."""
    with open(path) as f:
        lines = logical_lines(f.read())
    found = [line.split() for line in lines if line.split() and line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise LoopBreakError(f"{path} has {len(found)} devices named {instance}, not one")
    given = parameters(found[0])
    if "w" not in given:
        raise LoopBreakError(f"{instance} in {path} has no width")
    return int(value(given.get("ng", "1"))), value(given["w"])


def subcircuit(lines, cell):
    """The first and last line numbers (.subckt and .ends) of one subcircuit."""
    start = [i for i, line in enumerate(lines)
             if line.split()[:2] and [t.lower() for t in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(start) != 1:
        raise LoopBreakError(f"the netlist defines {cell} {len(start)} times, not once")
    for end in range(start[0] + 1, len(lines)):
        if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
            return start[0], end
    raise LoopBreakError(f"{cell} has no .ends")


def is_mos(tokens, model):
    return len(tokens) >= 6 and tokens[0][0] in "XxMm" and tokens[5].lower() == model.lower()


def break_copy(text, cell, copy, breaks, expose=()):
    """A copy of subcircuit cell, named copy, with each break's gates on its new port.

    expose: inner nets that become ports of the copy as well, after the breaks' ports, so that
    a bench can reach the net that drives a break. Every other line, the capacitors included,
    is copied unchanged. Returns the copy's text and, for each break's port, the names of the
    devices moved to it. Raises LoopBreakError when a break finds other fingers than the
    schematic's, or a port or net is not what the copy needs.
    """
    lines = logical_lines(text)
    first, last = subcircuit(lines, cell)
    header = lines[first].split()
    ports = [p.lower() for p in header[2:]]
    body = [line.split() for line in lines[first + 1:last]]
    nets = set(ports)
    for tokens in body:
        if tokens and tokens[0][0] in "XxMm":
            nets.update(t.lower() for t in tokens[1:5])
        elif tokens and tokens[0][0] in "CcRr":
            nets.update(t.lower() for t in tokens[1:3])

    # check the new ports
    added = [b.port for b in breaks] + list(expose)
    if len({name.lower() for name in added}) != len(added):
        raise LoopBreakError(f"the new ports {added} repeat a name")
    for b in breaks:
        if b.port.lower() in nets:
            raise LoopBreakError(f"{b.port} is already a net of {cell}")
    for name in expose:
        if name.lower() in ports or name.lower() not in nets:
            raise LoopBreakError(f"{cell} has no inner net {name} to expose")

    # move the gates
    moved = {b.port: [] for b in breaks}
    widths = {b.port: 0.0 for b in breaks}
    for tokens in body:
        hits = [b for b in breaks if is_mos(tokens, b.model) and tokens[2].lower() == b.gate.lower()
                and sorted(t.lower() for t in (tokens[1], tokens[3])) == sorted(n.lower() for n in b.diffusion)]
        if len(hits) > 1:
            raise LoopBreakError(f"{tokens[0]} matches the breaks at {', '.join(b.port for b in hits)}")
        if hits:
            tokens[2] = hits[0].port
            moved[hits[0].port].append(tokens[0])
            widths[hits[0].port] += value(parameters(tokens).get("w", "0"))

    # compare with the schematic
    for b in breaks:
        count, width = schematic_fingers(b.schematic, b.instance)
        found = len(moved[b.port])
        if found != count or abs(widths[b.port] - width) > 1e-6 * width:
            raise LoopBreakError(
                f"break {b.port}: {found} fingers of {widths[b.port] * 1e6:.4g} um found with gate {b.gate} "
                f"between {' and '.join(b.diffusion)}, where {b.instance} in {b.schematic} has {count} "
                f"of {width * 1e6:.4g} um")

    out = [" ".join([".subckt", copy] + header[2:] + added)]
    out += [" ".join(tokens) if tokens else "" for tokens in body]
    out.append(".ends " + copy)
    return "\n".join(out) + "\n", moved


# bench runs

def flatten(path):
    """A deck's lines, with $ROOT/benches fragments pasted in and the cells' own netlists dropped."""
    lines = []
    with open(path) as f:
        for line in f:
            found = INCLUDE.match(line)
            if not found:
                lines.append(line.rstrip("\n"))
            elif not found.group(1).startswith("spice/"):
                lines += flatten(os.path.join(ROOT, found.group(1)))
    return lines


def prepare(folder):
    """Bring signoff's header and netlist into the run folder; return the netlist's text."""
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = os.environ.get(variable)
        if not source or not os.path.isfile(source):
            raise LoopBreakError(f"{variable} names no file")
        target = os.path.join(folder, name)
        if not (os.path.exists(target) and os.path.samefile(source, target)):
            shutil.copy(source, target)
    with open(os.path.join(folder, "cells.spice")) as f:
        return f.read()


def simulate(figures, deck, folder, includes):
    """Stage a bench deck with the header, the cells and the given files, and run it."""
    lines = flatten(os.path.join(ROOT, "benches", deck))
    lines[1:1] = [".include header.spice", ".include cells.spice"] + [f".include {name}" for name in includes]
    with open(os.path.join(folder, deck), "w") as f:
        f.write("\n".join(lines) + "\n")
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    with open(log) as f:
        text = f.read()
    if done.returncode != 0 or ERROR.search(text):
        raise MeasureError(f"ngspice failed on {deck} (exit {done.returncode}); see {log}")
    figures.say(f"ran {deck}")
