"""Switching events and timing arcs that a cell's legal input states allow."""

from dataclasses import dataclass

from uguisu.characterise import logic


class ArcError(ValueError):
    pass


@dataclass(frozen=True)
class Event:
    pin: str
    edge: str
    moved: tuple
    before: tuple
    after: tuple
    out_before: str
    out_after: str

    @property
    def kind(self):
        if self.out_before == self.out_after:
            return None
        if self.out_before == "Z":
            return "three_state_enable"
        if self.out_after == "Z":
            return "three_state_disable"
        return "combinational"

    @property
    def table(self):
        """cell_rise or cell_fall; a disable arc's rise is 0 to Z and its fall 1 to Z."""
        kind = self.kind
        if kind is None:
            return None
        if kind == "three_state_disable":
            return "rise" if self.out_before == "0" else "fall"
        return "rise" if self.out_after == "1" else "fall"

    @property
    def output_moves(self):
        return self.kind in ("three_state_enable", "combinational")

    @property
    def start(self):
        """Value of the output before the edge; an enabled output starts at the other rail."""
        if self.out_before != "Z":
            return self.out_before
        if self.out_after != "Z":
            return "1" if self.out_after == "0" else "0"
        return "Z"

    def side(self):
        return tuple((pin, value) for pin, value in self.before if pin not in self.moved)

    def label(self):
        side = "".join(f"_{pin}{int(value)}" for pin, value in self.side())
        return f"{self.pin}_{self.edge}{side}"


def when(items):
    """Liberty condition of a state given as (pin, value) pairs."""
    return " & ".join(pin if value else f"!{pin}" for pin, value in items)


def output_value(cell, state):
    if logic.evaluate(logic.parse(cell.three_state), state):
        return "Z"
    return "1" if logic.evaluate(logic.parse(cell.function), state) else "0"


def legal_states(cell):
    legal = logic.parse(cell.legal)
    states = [s for s in logic.all_states(cell.inputs) if logic.evaluate(legal, s)]
    if not states:
        raise ArcError(f"{cell.name}: no input state is legal")
    return states


def switch_groups(cell, states):
    """Pins that switch alone, and complementary pairs that switch together, primary pin first."""
    named = logic.variables(logic.parse(cell.function)) | logic.variables(logic.parse(cell.three_state))
    paired = {}
    for i, first in enumerate(cell.inputs):
        for second in cell.inputs[i + 1:]:
            if all(state[first] != state[second] for state in states):
                if first in paired or second in paired:
                    raise ArcError(f"{cell.name}: {first} or {second} is in two complementary pairs")
                paired[first] = second
                paired[second] = first
    groups = []
    for pin in cell.inputs:
        if pin not in paired:
            groups.append((pin,))
        elif pin in named or paired[pin] not in named:
            if pin in named and paired[pin] in named:
                raise ArcError(f"{cell.name}: both {pin} and {paired[pin]} appear in the function")
            if (paired[pin], pin) not in groups:
                groups.append((pin, paired[pin]))
    return groups


def events(cell):
    states = legal_states(cell)
    legal = logic.parse(cell.legal)
    found = []
    for group in switch_groups(cell, states):
        primary = group[0]
        for state in states:
            if state[primary]:
                continue
            flipped = {**state, **{pin: not state[pin] for pin in group}}
            if not logic.evaluate(legal, flipped):
                continue
            low, high = tuple(state.items()), tuple(flipped.items())
            out_low, out_high = output_value(cell, state), output_value(cell, flipped)
            found.append(Event(primary, "rise", group, low, high, out_low, out_high))
            found.append(Event(primary, "fall", group, high, low, out_high, out_low))
    if not found:
        raise ArcError(f"{cell.name}: no input can switch between legal states")
    return found


def _sense(arc_events, kind):
    """Timing sense of one arc set; OpenSTA maps an enable or disable arc's sense to the edge that acts."""
    senses = set()
    for event in arc_events:
        if kind == "combinational":
            senses.add("positive_unate" if (event.edge == "rise") == (event.table == "rise") else "negative_unate")
        else:
            senses.add("positive_unate" if event.edge == "rise" else "negative_unate")
    return senses.pop() if len(senses) == 1 else "non_unate"


def arc_sets(cell_events):
    """Map (related pin, timing type) to its sense and the events behind each table."""
    arcs = {}
    for event in cell_events:
        if event.kind is None:
            continue
        tables = arcs.setdefault((event.pin, event.kind), {})
        tables.setdefault(event.table, []).append(event)
    return {key: (_sense([e for es in tables.values() for e in es], key[1]), tables)
            for key, tables in arcs.items()}
