# ------------------------------------------------------------------
# paths.py : timed paths of a design and their side levels
# ------------------------------------------------------------------

import itertools
from dataclasses import dataclass

from gridrail.errors import GridrailError
from gridrail.kit.cells import Arc, Cell, evaluate
from gridrail.views.sta import Report, TimedPath

# Side levels are found by trying every level of the other input ports,
# so a design with more input ports than this is refused.
MOST_PORTS = 12


# ------------------------------------------------------------------
# Design
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    """Connections of a design of gridrail's cells as OpenSTA linked it."""
    inputs:    tuple
    outputs:   tuple
    instances: dict
    nets:      dict

    def net(self, instance: str, pin: str) -> str:
        try:
            return self.nets[instance][pin]
        except KeyError:
            raise GridrailError(f"instance {instance}: pin {pin} is not connected") from None


def design_of(report: Report, cells: dict[str, Cell]) -> Design:
    """The design of a script's records, every instance one of `cells`."""
    if report.black_boxes:
        raise GridrailError("black boxes: " + ", ".join(
            f"{instance.name} ({instance.cell})" for instance in report.black_boxes))
    instances = {}
    for instance in report.instances.values():
        if instance.cell not in cells:
            raise GridrailError(f"instance {instance.name}: cell {instance.cell} is not one "
                                "of gridrail's cells")
        instances[instance.name] = cells[instance.cell]

    nets = {name: {} for name in instances}
    for pin in report.pins:
        if pin.net is not None:
            nets[pin.instance][pin.pin] = pin.net
    inputs  = tuple(sorted(name for name, way in report.ports.items() if way == "input"))
    outputs = tuple(sorted(name for name, way in report.ports.items() if way == "output"))

    # one driver a net
    drivers = {port: f"input port {port}" for port in inputs}
    for name, cell in instances.items():
        for pin in cell.outputs:
            net = nets[name].get(pin.name)
            if net is None:
                continue
            if net in drivers:
                raise GridrailError(f"net {net} is driven by {drivers[net]} and by "
                                    f"{name}/{pin.name}")
            drivers[net] = f"{name}/{pin.name}"
    return Design(inputs, outputs, instances, nets)


def evaluate_design(design: Design, levels: dict[str, int]) -> dict[str, int]:
    """Level of every net with every input port given, by the cells' functions."""
    values = dict(levels)
    waiting = dict(design.instances)
    while waiting:
        settled = []
        for name, cell in waiting.items():
            known = {}
            for pin in cell.inputs:
                net = design.net(name, pin.name)
                if net not in values:
                    break
                known[pin.name] = values[net]
            else:
                for pin in cell.outputs:
                    if pin.name in design.nets[name]:
                        values[design.nets[name][pin.name]] = evaluate(pin.function, known)
                settled.append(name)
        if not settled:
            raise GridrailError("instances " + ", ".join(sorted(waiting)) + " have inputs "
                                "that no port or instance output reaches, or form a loop")
        for name in settled:
            del waiting[name]
    return values


def expected_paths(design: Design) -> list[tuple]:
    """Key (start, start edge, end) of every path that the cells' arcs join
    from an input port to an output port, both start edges each."""
    reached = {}
    for start in design.inputs:
        found, frontier = set(), [start]
        while frontier:
            net = frontier.pop()
            for name, cell in design.instances.items():
                for arc in cell.arcs:
                    if design.nets[name].get(arc.related) != net:
                        continue
                    driven = design.nets[name].get(arc.output)
                    if driven is not None and driven not in found:
                        found.add(driven)
                        frontier.append(driven)
        reached[start] = sorted(found & set(design.outputs))
    return [(start, edge, end) for start in design.inputs for end in reached[start]
            for edge in ("rise", "fall")]


def missing_paths(found: dict, design: Design) -> list[str]:
    """A line for each expected path that a set of OpenSTA's paths lacks,
    and for each path it holds that no arc joins."""
    expected = expected_paths(design)
    lines = [f"no path {start} {edge} to {end}" for start, edge, end in expected
             if (start, edge, end) not in found]
    lines += [f"path {found[key].label} joins no arcs of the cells" for key in found
              if key not in expected]
    return lines


# ------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    instance: str
    cell:     Cell
    arc:      Arc


@dataclass(frozen=True)
class SidedPath:
    """A timed path, the arc of each cell on it, and the levels of the
    other input ports under which its start edge reaches its end."""
    path:   TimedPath
    stages: tuple
    levels: dict


def _split(pin: str) -> tuple[str, str]:
    instance, slash, name = pin.rpartition("/")
    if not slash:
        raise GridrailError(f"pin {pin!r} names no instance")
    return instance, name


def stages_of(path: TimedPath, design: Design) -> tuple:
    """Each cell's arc along a path, from the pins OpenSTA gives."""
    inner = path.points[1:-1]
    if len(inner) % 2:
        raise GridrailError(f"path {path.label}: {len(inner)} instance pins, not input and "
                            "output pairs")
    stages = []
    for entry, leave in zip(inner[::2], inner[1::2]):
        instance, related = _split(entry.pin)
        other, output = _split(leave.pin)
        if instance != other or instance not in design.instances:
            raise GridrailError(f"path {path.label}: {entry.pin} and {leave.pin} are not "
                                "the input and output of one instance")
        cell = design.instances[instance]
        arcs = [arc for arc in cell.arcs if (arc.related, arc.output) == (related, output)]
        if not arcs:
            raise GridrailError(f"path {path.label}: {cell.name} has no arc {related}-{output}")
        flips = {"positive_unate": False, "negative_unate": True}.get(arcs[0].sense)
        if flips is None or (entry.edge != leave.edge) != flips:
            raise GridrailError(f"path {path.label}: {entry.pin} {entry.edge} to {leave.pin} "
                                f"{leave.edge} disagrees with the {arcs[0].sense} arc")
        stages.append(Stage(instance, cell, arcs[0]))
    if not stages:
        raise GridrailError(f"path {path.label}: no instance on it")

    # each stage on the net of the one before
    net = path.start
    for stage in stages:
        if design.net(stage.instance, stage.arc.related) != net:
            raise GridrailError(f"path {path.label}: {stage.instance}/{stage.arc.related} is "
                                f"not on net {net}")
        net = design.net(stage.instance, stage.arc.output)
    if net != path.end:
        raise GridrailError(f"path {path.label}: its last stage drives {net}, not {path.end}")
    return tuple(stages)


def side_levels(path: TimedPath, design: Design) -> SidedPath:
    """The path with the first levels of the other input ports, tried in
    order, that hold every side pin of its arcs at the arc's side state for
    both levels of the start and make the end follow the start's edge."""
    stages = stages_of(path, design)
    others = [port for port in design.inputs if port != path.start]
    if path.start not in design.inputs or path.end not in design.outputs:
        raise GridrailError(f"path {path.label}: not from an input port to an output port")
    if len(others) > MOST_PORTS:
        raise GridrailError(f"path {path.label}: {len(others)} other input ports, past the "
                            f"{MOST_PORTS} whose levels can be tried")

    wanted = [(design.net(stage.instance, pin), level, f"{stage.instance}/{pin}")
              for stage in stages for pin, level in stage.arc.side.items()]
    before = 0 if path.start_edge == "rise" else 1
    after  = 0 if path.end_edge == "rise" else 1
    for choice in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, choice))
        first  = evaluate_design(design, {**levels, path.start: before})
        second = evaluate_design(design, {**levels, path.start: 1 - before})
        if all(first[net] == level == second[net] for net, level, _ in wanted) \
                and first[path.end] == after and second[path.end] == 1 - after:
            return SidedPath(path, stages, levels)
    raise GridrailError(f"path {path.label}: no levels of "
                        f"{', '.join(others) or 'the other input ports'} hold the side pins "
                        + ", ".join(name for _, _, name in wanted)
                        + " at their side states while the end follows the start")
