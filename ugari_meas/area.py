"""Device area of SPICE netlists (the leaf cells' xschem netlists and the hand-written levels),
for the area bench (benches/area.py).

A netlist is read into its subcircuits; each subcircuit's device area is the sum over its kit
devices and, through its instances, over the subcircuits it holds, each times its instance's
multiplier:

- a MOSFET (sky130_fd_pr__nfet_* / pfet_*): W x L x m, in um2. W is the device's whole width
  over its nf fingers (the kit's xschem convention: a finger is W/nf wide), so nf does not
  multiply it again;
- a MIM capacitor (sky130_fd_pr__cap_mim_*): W x L x m;
- a poly resistor (sky130_fd_pr__res_*_po_*): its width (W, or the width in its model's name,
  0p35 for 0.35 um) x L x m.

The count of a device is m, ngspice's instance multiplier. The kit's xschem symbols write the
same count into mult (FETs, resistors) and MF (MIM capacitors), which the kit's models use only
to scale mismatch; a device whose mult or MF differs from its m is inconsistent and raises
MeasureError.

The C elements of a schematic are its estimated wire loads, not devices: no area. Any other
element, a kit device of another kind, a device without its sizes, or an instance of a
subcircuit that is not defined raises MeasureError, so that nothing is left out silently.
"""
import re

from ugari_meas import MeasureError

_QUOTED = re.compile(r"'[^']*'")
_RES_WIDTH = re.compile(r"_(\d+)p(\d+)$")


def _value(text):
    """A SPICE number with an optional scale suffix (u, n, f, ...), as a float."""
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$", text)
    if not m:
        raise MeasureError("not a number: %r" % text)
    scale = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15}
    suffix = m.group(2).lower()
    if suffix not in scale:
        raise MeasureError("unknown scale %r in %r" % (m.group(2), text))
    return float(m.group(1)) * scale[suffix]


def parse_netlist(text, source="netlist"):
    """Subcircuits of a SPICE text: {name: {"pins": [...], "elements": [(name, nodes, model,
    params)]}}, names lower-cased. Continuation lines (+) are joined; quoted expressions
    ('...', the junction areas) are dropped, they hold no sizes read here."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MeasureError("%s: a continuation line opens the file" % source)
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subs = {}
    cur = None
    for line in lines:
        tokens = _QUOTED.sub("0", line).split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            if cur is not None:
                raise MeasureError("%s: .subckt %s inside %s" % (source, tokens[1], cur))
            cur = tokens[1].lower()
            if cur in subs:
                raise MeasureError("%s: subcircuit %s defined twice" % (source, cur))
            subs[cur] = {"pins": [t for t in tokens[2:] if "=" not in t], "elements": []}
        elif head == ".ends":
            if cur is None:
                raise MeasureError("%s: .ends outside a subcircuit" % source)
            cur = None
        elif head.startswith("."):
            continue
        elif cur is None:
            continue
        else:
            params = {}
            nodes = []
            for t in tokens[1:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    params[k.lower()] = v
                else:
                    nodes.append(t)
            if head[0] == "x":
                if not nodes:
                    raise MeasureError("%s: instance %s has no subcircuit" % (source, tokens[0]))
                subs[cur]["elements"].append((tokens[0], nodes[:-1], nodes[-1].lower(), params))
            elif head[0] == "c":
                subs[cur]["elements"].append((tokens[0], nodes, "wire_c", params))
            else:
                raise MeasureError("%s: element %s of a kind not counted" % (source, tokens[0]))
    if cur is not None:
        raise MeasureError("%s: subcircuit %s has no .ends" % (source, cur))
    return subs


def _param(params, key, element, default=None):
    if key in params:
        return _value(params[key])
    if default is None:
        raise MeasureError("device %s has no %s" % (element, key.upper()))
    return default


def count(element, params):
    """The number of devices (or blocks) an element stands for: its m (1 if none); a mult or
    MF that differs from it raises MeasureError."""
    m = _param(params, "m", element, 1.0)
    for key in ("mult", "mf"):
        if key in params and _value(params[key]) != m:
            raise MeasureError("element %s: %s=%s against m=%g" % (element, key, params[key], m))
    if not (m > 0 and m == int(m)):
        raise MeasureError("element %s: multiplier %g" % (element, m))
    return m


def device_kind(model):
    """"fet", "mim" or "res" for a kit device's model name; MeasureError for another."""
    if re.match(r"^sky130_fd_pr__[np]fet_", model):
        return "fet"
    if model.startswith("sky130_fd_pr__cap_mim"):
        return "mim"
    if re.match(r"^sky130_fd_pr__res_\w*po", model):
        return "res"
    raise MeasureError("model %s is not counted" % model)


def device_area(element, model, params):
    """Drawn area (um2) of one kit device, by the rules of this module's docstring."""
    mult = count(element, params)
    if re.match(r"^sky130_fd_pr__[np]fet_", model):
        area = _param(params, "w", element) * _param(params, "l", element)
    elif model.startswith("sky130_fd_pr__cap_mim"):
        area = _param(params, "w", element) * _param(params, "l", element)
    elif re.match(r"^sky130_fd_pr__res_\w*po", model):
        if "w" in params:
            width = _value(params["w"])
        else:
            m = _RES_WIDTH.search(model)
            if not m:
                raise MeasureError("resistor %s: no W and no width in %s" % (element, model))
            width = float("%s.%s" % (m.group(1), m.group(2)))
        area = width * _param(params, "l", element)
    else:
        raise MeasureError("device %s: model %s is not counted" % (element, model))
    if not area > 0 or not mult > 0:
        raise MeasureError("device %s: area %g, multiplier %g" % (element, area, mult))
    return area * mult


def subckt_area(subs, name, kind=None, _stack=()):
    """Device area (um2) of subcircuit `name` with everything it holds; with `kind` ("fet",
    "mim" or "res", device_kind), of that kind of device alone."""
    name = name.lower()
    if name not in subs:
        raise MeasureError("subcircuit %s is not defined" % name)
    if name in _stack:
        raise MeasureError("subcircuit %s holds itself" % name)
    total = 0.0
    for element, _nodes, model, params in subs[name]["elements"]:
        if model == "wire_c":
            continue
        if model.startswith("sky130_fd_pr__"):
            if kind is None or device_kind(model) == kind:
                total += device_area(element, model, params)
        elif model in subs:
            total += count(element, params) * subckt_area(subs, model, kind, _stack + (name,))
        else:
            raise MeasureError("instance %s of %s: subcircuit %s is not defined"
                               % (element, name, model))
    return total


def read_netlists(paths):
    """Parse every file of `paths` into one dict of subcircuits. A missing file raises
    MeasureError (OSError wrapped), as does a subcircuit defined in two files."""
    subs = {}
    for path in paths:
        try:
            with open(path) as f:
                text = f.read()
        except OSError as e:
            raise MeasureError("can't read netlist %s: %s" % (path, e))
        for name, sub in parse_netlist(text, path).items():
            if name in subs:
                raise MeasureError("subcircuit %s defined twice (again in %s)" % (name, path))
            subs[name] = sub
    return subs


def instances(subs, parent):
    """The instances of subcircuit `parent` that are subcircuits: [(instance, subcircuit,
    multiplier)]. Devices directly in `parent` raise MeasureError (this lists blocks)."""
    parent = parent.lower()
    if parent not in subs:
        raise MeasureError("subcircuit %s is not defined" % parent)
    out = []
    for element, _nodes, model, params in subs[parent]["elements"]:
        if model == "wire_c":
            continue
        if model not in subs:
            raise MeasureError("%s in %s is not a defined block" % (element, parent))
        out.append((element, model, count(element, params)))
    if not out:
        raise MeasureError("%s holds no blocks" % parent)
    return out
