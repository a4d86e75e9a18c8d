from dataclasses import dataclass


class SizingError(ValueError):
    pass


class Miss(Exception):
    """A try that can't meet a row: (row, best figure, where, why). The rows in lower are those
    whose margins could free the row, the row itself first."""

    def __init__(self, row, best, where, why, lower=None, lengths=True):
        super().__init__(row, best, where, why)
        self.lower = tuple(lower) if lower is not None else (row,)
        self.lengths = lengths  # False where no length set can change the outcome


# MARGINS
# A margin is a preference in the unit a designer reads its row in: dB for a gain, degrees for a
# phase, and a fraction of the limit for every other row.
UNITS = {"dB": "dB", "deg": "deg"}


def margin_unit(spec, name):
    return UNITS.get(getattr(spec, name).unit, "")


def margin_text(spec, name, value):
    unit = margin_unit(spec, name)
    if unit:
        return f"{value:.2f} {unit}"
    return f"{value * 100:.1f} %"


def limit_of(spec, name):
    target = getattr(spec, name)
    if target.unit == "dB":
        return float(target.limit.magnitude)
    return float(target.limit.to({"deg": "degree"}.get(target.unit, target.unit)).magnitude)


def goal(spec, name, margin):
    """The value a row is sized to: the limit moved by the margin in the row's own unit."""
    target = getattr(spec, name)
    limit = limit_of(spec, name)
    if margin_unit(spec, name):
        return limit + margin if target.bound == "min" else limit - margin
    if target.bound == "min":
        return limit * (1 + margin)
    return limit * (1 - margin)


def reached(spec, name, value):
    """The margin that a figure holds over its row's limit, in the row's own unit."""
    target = getattr(spec, name)
    limit = limit_of(spec, name)
    value = abs(value) if target.bound == "magnitude" else value
    if margin_unit(spec, name):
        return value - limit if target.bound == "min" else limit - value
    if target.bound == "min":
        return value / limit - 1
    return 1 - value / limit


def met(spec, name, value, margin=0.0):
    target = getattr(spec, name)
    wanted = goal(spec, name, margin)
    if target.bound == "min":
        return value >= wanted
    return (abs(value) if target.bound == "magnitude" else value) <= wanted


# WORST POINT

def covers(target, where):
    """Whether a row holds at a point: its corner and temperature, and at the end of an operating
    range only where the range names the row."""
    temperatures = [float(value.to("degC").magnitude) for value in target.temperatures]
    rows = getattr(where, "rows", None)
    return (where.corner in target.corners and where.temperature in temperatures
            and (rows is None or target.name in rows))


def worst(spec, name, predictions):
    """The prediction whose figure is worst for the row among the points it covers, the first of
    equal ones."""
    return binding(spec, name, predictions, {})


# RANGE ENDS
# At the end of an operating range a row is sized to a share of its margin. A figure there is judged
# as the figure that would stand as far from the row's whole goal as it stands from its own.

def judged(spec, name, prediction, margins, share=1.0):
    """The figure of a prediction as the loop judges it against the row's goal at margins[name]."""
    value = prediction.figures[name]
    if getattr(prediction.where, "rows", None) is None or share == 1.0:
        return value
    margin = margins[name]
    target = getattr(spec, name)
    if margin_unit(spec, name):
        shift = margin * (1 - share)
        return value + shift if target.bound == "min" else value - shift
    if target.bound == "min":
        return value * (1 + margin) / (1 + margin * share)
    return value * (1 - margin) / (1 - margin * share)


def binding(spec, name, predictions, margins, share=1.0):
    """The prediction whose judged figure is worst for the row among the points it covers, the first of
    equal ones."""
    target = getattr(spec, name)
    predictions = [prediction for prediction in predictions if covers(target, prediction.where)] or predictions
    pick = min if target.bound == "min" else max
    key = (lambda value: abs(value)) if target.bound == "magnitude" else (lambda value: value)
    return pick(predictions, key=lambda prediction: key(judged(spec, name, prediction, margins, share)))


def misses_of(spec, rows, predictions, margins, share=1.0):
    """The rows whose worst judged figure misses its goal at the margins."""
    return [name for name in rows if not met(
        spec, name, judged(spec, name, binding(spec, name, predictions, margins, share), margins, share), margins[name])]


# THE PASS LOOP

def settle(step, state, passes, unsettled):
    """Run step(number, state), which returns (result, next state), until it gives a result, at most
    passes times. unsettled(state) makes the Miss raised where it never does."""
    for number in range(1, passes + 1):
        result, state = step(number, state)
        if result is not None:
            return result
    raise unsettled(state)


# SIZE FAULTS

@dataclass(frozen=True)
class Fault:
    name: str
    description: str
    rows: tuple  # the rows that sign-off expects it to fail
    predictions: list  # one a point, or empty where the operating point left the tables
    note: str = ""

    def failing(self, spec, name):
        """Labels of the points where the row misses its limit."""
        return [prediction.where.label for prediction in self.predictions
                if not met(spec, name, prediction.figures[name])]


def predict_faults(faults, predict_at, errors):
    """Each fault (name, description, rows) predicted at every point by predict_at(name), or noted
    as not predicted where it raises one of errors."""
    found = []
    for name, description, rows in faults:
        try:
            found.append(Fault(name, description, rows, predict_at(name)))
        except errors as error:
            found.append(Fault(name, description, rows, [], f"not predicted: {error}"))
    return found


# REPORT TABLES

def limit_text(target):
    sign = {"min": "at least", "max": "at most", "magnitude": "within"}[target.bound]
    return f"{sign} {target.limit.magnitude:g}"


def fraction_margin(spec, name, value):
    """How far a value lies inside its limit, as a fraction of the limit (dB rows as a ratio)."""
    target = getattr(spec, name)
    limit = limit_of(spec, name)
    if target.unit == "dB":
        return 10 ** ((value - limit) / 20) - 1
    if target.bound == "min":
        return value / limit - 1
    return 1 - abs(value) / limit


def points_table(spec, predictions, names, titles):
    heads = [prediction.where for prediction in predictions]
    lines = ["| Row | Limit | " + " | ".join(f"{where.corner} {where.temperature:g}" for where in heads)
             + " | Worst margin |",
             "|---|---|" + "---|" * len(heads) + "---|"]
    for name in names:
        title, unit, form = titles[name]
        target = getattr(spec, name)
        covered = [prediction for prediction in predictions if covers(target, prediction.where)]
        cells = [form.format(prediction.figures[name]) if prediction in covered else "-" for prediction in predictions]
        low = worst(spec, name, covered)
        lines.append(f"| {title} ({unit}) | {limit_text(target)} | " + " | ".join(cells)
                     + f" | {margin_text(spec, name, reached(spec, name, low.figures[name]))} |")
    return lines


def margins_table(spec, predictions, asked, held, titles):
    """Every row's margin asked for, the margin it was sized to, and the margin reached at its worst point."""
    lines = ["| Row | Limit | Margin asked | Sized to | Reached | At |", "|---|---|---|---|---|---|"]
    for name in asked:
        title, unit, _ = titles[name]
        low = worst(spec, name, predictions)
        lines.append(f"| {title} ({unit}) | {limit_text(getattr(spec, name))} | {margin_text(spec, name, asked[name])} "
                     f"| {margin_text(spec, name, held[name])} | "
                     f"{margin_text(spec, name, reached(spec, name, low.figures[name]))} | {low.where.label} |")
    return lines


def short_of(spec, asked, predictions):
    """The rows whose margin at their worst point is less than the margin asked for."""
    return [name for name in asked
            if reached(spec, name, worst(spec, name, predictions).figures[name]) < asked[name] - 1e-9]
