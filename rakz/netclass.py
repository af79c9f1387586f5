"""The core's devices, read from the netlist a bench ran, and their classes by connectivity.

signoff writes the cells of each bench run to cells.spice in the run folder. There,
rkz_core is either the schematic (instances of rkz_gm, rkz_quad and rkz_load, whose
subcircuits are in the same file) or its extraction: one flat subcircuit whose devices
are renumbered (X0, X1, ...), each multi-finger or multi-unit device split into one
instance a finger or unit, with dummy devices (every terminal on VSS, or on VDD for
PMOS and resistor dummies) and parasitic capacitors. Inner nets keep the names labelled
in the core's top cell (idp idn x y sp sn) in both shapes.

`flatten` reads that file and walks rkz_core down to kit devices, naming each by its
instance path as ngspice names it under the deck ('xdut.xcore.xgm.xm1' for the
schematic, 'xdut.xcore.x13' for the extraction; lower case, as ngspice folds names)
with its terminals on the core's nets (a net inside a lower cell that is not one of its
ports is named 'xgm/n1', unique to that instance). `classify` sorts them:

- gm stage: every device with a terminal on sp or sn (the input pair, the degeneration
  resistor's units and the sinks);
- top switches: every nfet whose gate is on loqp or loqn and whose drain and source are
  not both on vss (the quad's top layer, any number of fingers; dummies excluded).

What is read: comment lines ('*'), continuation lines ('+'), inline comments after
';' or ' $', names in any case, '.subckt NAME PORTS [key=value ...]' and '.ends'
(other dot cards are passed over), and element lines. An X line's nodes are its tokens
before the last one that is not key=value, which names the subcircuit or kit device.
Kit devices are the kit's subcircuits (names starting sky130_fd_pr__): a fet has four
terminals (d g s b), anything else two or more. Inside the core, R lines (two terminals)
are devices too; C and L lines are read and dropped (they make no noise). Anything else
in the core raises, as do a line that is not an element or a dot card, an unterminated
or nested subcircuit, a subcircuit defined twice, an instance whose node count is not
its subcircuit's port count, an instance of a subcircuit that is neither in the file
nor the kit's, a recursive instance, and a file with no such cell. Every error is a
MeasureError: a class that cannot be read is never guessed.
"""

import re
from dataclasses import dataclass
from pathlib import Path

from rakz.measure import MeasureError

KIT = "sky130_fd_pr__"                   # the kit's device subcircuits
GM_NETS = ("sp", "sn")                   # the gm pair's sources (the core's labels)
LOQ_NETS = ("loqp", "loqn")              # the top layer's gates (the core's ports)
VSS = "vss"
PASSIVE = {"r": True, "c": False, "l": False}   # primitive two-terminal elements: noisy?


@dataclass(frozen=True)
class Device:
    """One kit device (or primitive resistor) of the flattened core."""
    path: str            # instance path under the deck, lower case: xdut.xcore.xgm.xm1
    model: str           # kit subcircuit (sky130_fd_pr__nfet_01v8) or 'r'
    nets: tuple          # its terminals on the core's nets, in the instance's order
    line: int            # its line in the file (the first line of a continued one)

    @property
    def nfet(self):
        return self.model.startswith(KIT) and "nfet" in self.model


@dataclass(frozen=True)
class Classes:
    """The core's devices and their classes; paths as in Device.path."""
    devices: dict        # path -> Device
    gm: frozenset        # gm stage: a terminal on sp or sn
    top: frozenset       # top-layer switches: nfet, gate on loqp/loqn, not a dummy
    flat: bool           # True when the core holds no instance of another cell of the file
    prefix: str

    def owner(self, name):
        """The device that an instance path under the core belongs to: name itself or
        its longest dotted prefix that is a device (ngspice names the kit's inner
        element of a resistor unit xdut.xcore.x87 as xdut.xcore.x87.x0), else None."""
        p = name.lower()
        while True:
            if p in self.devices:
                return p
            if "." not in p:
                return None
            p = p.rsplit(".", 1)[0]


@dataclass
class _Subckt:
    name: str
    ports: list
    line: int
    elements: list       # (line, tokens)


def _tokens(text, where):
    """Split a logical line on blanks outside braces, parentheses and quotes."""
    out, cur, depth, quote = [], [], 0, None
    for ch in text:
        if quote:
            cur.append(ch)
            if ch == quote:
                quote = None
            continue
        if ch in "'\"":
            quote = ch
        elif ch in "{(":
            depth += 1
        elif ch in "})":
            depth -= 1
            if depth < 0:
                raise MeasureError(f"{where}: unbalanced brackets")
        if ch.isspace() and depth == 0:
            if cur:
                out.append("".join(cur))
                cur = []
        else:
            cur.append(ch)
    if depth or quote:
        raise MeasureError(f"{where}: unbalanced brackets or quotes")
    if cur:
        out.append("".join(cur))
    return out


def _logical_lines(path):
    """(first line number, lower-case text) of each logical line, comments dropped."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"{path}: cannot read: {e}") from None
    lines = []
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = s.split(";", 1)[0]
        s = re.split(r"\s\$", s, maxsplit=1)[0].strip()
        if s.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}:{n}: continuation line with nothing to continue")
            lines[-1][1] += " " + s[1:].strip()
            continue
        if not s:
            continue
        lines.append([n, s])
    return [(n, s.lower()) for n, s in lines]


def read(path):
    """The subcircuits of a netlist file: {name: _Subckt}, names lower case."""
    subs, cur = {}, None
    for n, s in _logical_lines(path):
        where = f"{path}:{n}"
        s = re.sub(r"\s*=\s*", "=", s)
        toks = _tokens(s, where)
        head = toks[0]
        if head == ".subckt":
            if cur is not None:
                raise MeasureError(f"{where}: .subckt inside .subckt {cur.name} (line {cur.line})")
            if len(toks) < 2 or "=" in toks[1]:
                raise MeasureError(f"{where}: .subckt without a name")
            ports = []
            for t in toks[2:]:
                if "=" in t or t == "params:":
                    break
                ports.append(t)
            if toks[1] in subs:
                raise MeasureError(f"{where}: subckt {toks[1]} defined twice")
            cur = _Subckt(toks[1], ports, n, [])
        elif head == ".ends":
            if cur is None:
                raise MeasureError(f"{where}: .ends outside a subckt")
            if len(toks) > 1 and toks[1] != cur.name:
                raise MeasureError(f"{where}: .ends {toks[1]} closes subckt {cur.name}")
            subs[cur.name] = cur
            cur = None
        elif head == ".end":
            break
        elif head.startswith("."):
            continue                      # .param, .model, .option ...: no devices
        elif not head[0].isalpha():
            raise MeasureError(f"{where}: unparsed line: {s[:60]}")
        elif cur is not None:
            cur.elements.append((n, toks))
    if cur is not None:
        raise MeasureError(f"{path}: subckt {cur.name} (line {cur.line}) has no .ends")
    return subs


def flatten(path, cell="rkz_core", prefix="xdut.xcore"):
    """The kit devices (and primitive resistors) of `cell` in the netlist file `path`,
    flattened: ({instance path under `prefix`: Device}, True when `cell` holds no
    instance of another subcircuit of the file)."""
    subs = read(path)
    cell = cell.lower()
    if cell not in subs:
        raise MeasureError(f"{path}: no subckt {cell}")
    devices = {}
    flat = True

    def walk(name, ipath, rel, nets, stack):
        nonlocal flat
        sub = subs[name]

        def net(x):
            if x in nets:
                return nets[x]
            if x == "0" or not rel:
                return x
            return f"{rel}/{x}"

        for n, toks in sub.elements:
            where = f"{path}:{n}"
            inst = toks[0]
            kind = inst[0]
            if kind == "x":
                args = [t for t in toks[1:] if "=" not in t]
                if len(args) < 2:
                    raise MeasureError(f"{where}: instance {inst} has no nodes or no cell")
                model, nodes = args[-1], args[:-1]
                here = f"{ipath}.{inst}"
                if model in subs:
                    child = subs[model]
                    if len(nodes) != len(child.ports):
                        raise MeasureError(f"{where}: {inst} has {len(nodes)} nodes, subckt "
                                           f"{model} has {len(child.ports)} ports")
                    if model in stack:
                        raise MeasureError(f"{where}: {model} instantiates itself")
                    flat = False
                    sub_nets = {p: net(x) for p, x in zip(child.ports, nodes)}
                    walk(model, here, f"{rel}.{inst}" if rel else inst, sub_nets,
                         stack + (model,))
                elif model.startswith(KIT):
                    if "fet" in model and len(nodes) != 4:
                        raise MeasureError(f"{where}: {inst} ({model}) has {len(nodes)} "
                                           "terminals, a fet has 4 (d g s b)")
                    devices[here] = Device(here, model, tuple(net(x) for x in nodes), n)
                else:
                    raise MeasureError(f"{where}: {inst} instantiates {model}, which is "
                                       "neither in the file nor a kit device")
            elif kind in PASSIVE:
                if len(toks) < 4:
                    raise MeasureError(f"{where}: {inst} needs two nodes and a value")
                if PASSIVE[kind]:
                    here = f"{ipath}.{inst}"
                    devices[here] = Device(here, kind, (net(toks[1]), net(toks[2])), n)
            else:
                raise MeasureError(f"{where}: element {inst} in {name} is of a kind "
                                   "this reader does not classify")

    sub = subs[cell]
    walk(cell, prefix.lower(), "", {p: p for p in sub.ports}, (cell,))
    return devices, flat


def classify(devices, flat=True, prefix="xdut.xcore", what="netlist"):
    """Classes of the flattened devices; raises when there is no gm-stage device or
    no top switch."""
    gm = frozenset(p for p, d in devices.items() if set(GM_NETS) & set(d.nets))
    top = frozenset(p for p, d in devices.items()
                    if d.nfet and d.nets[1] in LOQ_NETS
                    and not (d.nets[0] == VSS and d.nets[2] == VSS))
    if not gm:
        raise MeasureError(f"{what}: no device with a terminal on {' or '.join(GM_NETS)} "
                           "(no gm stage)")
    if not top:
        raise MeasureError(f"{what}: no nfet with its gate on {' or '.join(LOQ_NETS)} "
                           "(no top switch)")
    return Classes(dict(devices), gm, top, flat, prefix.lower())


def load(path, cell="rkz_core", prefix="xdut.xcore"):
    """Read, flatten and classify `cell` of the netlist file `path`."""
    devices, flat = flatten(path, cell, prefix)
    return classify(devices, flat, prefix, f"{path}: {cell}")
