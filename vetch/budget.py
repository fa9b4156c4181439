from .grid import refined_size
from .spec import SpecError, is_number, positive_numbers


class BudgetError(RuntimeError):
    pass


def _whole(value):
    return not isinstance(value, bool) and isinstance(value, int)


# SPEC SETTINGS

def search_trials(spec, where):
    """Trials allowed a planned search ([limits] search_trials)."""
    value = spec.get("limits", {}).get("search_trials")
    if not _whole(value) or value < 1:
        raise SpecError(f"{where}: [limits] search_trials = {value!r} is not a whole number of one or more")
    return value


def refinement_settings(spec, where):
    section = spec.get("refinement")
    if not isinstance(section, dict):
        raise SpecError(f"{where}: no [refinement] section")
    rounds, least = section.get("rounds"), section.get("least_span_ns")
    if not _whole(rounds) or rounds < 0:
        raise SpecError(f"{where}: [refinement] rounds = {rounds!r} is not a whole number of zero or more")
    if not is_number(least) or least <= 0:
        raise SpecError(f"{where}: [refinement] least_span_ns = {least!r} is not a positive number")
    return {"rounds": rounds, "least_span_s": least * 1e-9}


def error_bounds(spec, where):
    """Bounds of an interpolated value against a direct one, shared by refinement and the unseen-point gate."""
    return positive_numbers(spec, "gates", ("points_constraint_ps", "points_delay_pct", "points_delay_ps"), where)


def bound_of(bounds, kind):
    """The largest error allowed for a value of `kind`: an absolute bound for constraints, and for delays and
    slews the larger of a percentage of the direct value and an absolute floor."""
    if kind == "constraint":
        limit = bounds["points_constraint_ps"] * 1e-12
        return lambda name, value: limit
    if kind == "delay":
        percent, floor = bounds["points_delay_pct"], bounds["points_delay_ps"] * 1e-12
        return lambda name, value: max(abs(value) * percent / 100, floor)
    raise SpecError(f"no error bound for tables of kind {kind}")


# PLANNED SEARCHES

def planned_searches(size_1, size_2, rounds, side_states=1, convergence=0, comparison=0):
    """Searches that a full run plans for one table: the final index at the round limit, its unseen points, the
    convergence sample and the comparison grid, each once a side state."""
    for name, value in (("size_1", size_1), ("size_2", size_2), ("side_states", side_states)):
        if not _whole(value) or value < 1:
            raise BudgetError(f"{name} {value!r} is not a whole number of one or more")
    for name, value in (("rounds", rounds), ("convergence", convergence), ("comparison", comparison)):
        if not _whole(value) or value < 0:
            raise BudgetError(f"{name} {value!r} is not a whole number of zero or more")
    rows, columns = refined_size(size_1, rounds), refined_size(size_2, rounds)
    return {"final_index": rows * columns * side_states, "unseen": (rows - 1) * (columns - 1) * side_states,
            "convergence": convergence * side_states, "comparison": comparison * side_states}


def comparison_searches(points, side_states=1):
    """Searches of a comparison-only run of one table: its comparison points and sample searches, once a side
    state."""
    if not _whole(points) or points < 0 or not _whole(side_states) or side_states < 1:
        raise BudgetError(f"{points!r} comparison points and {side_states!r} side states are not counts")
    return points * side_states


class Budget:
    """Trials counted against each table's limit, which is the spec's count a search times its planned searches."""

    def __init__(self, per_search):
        self.per_search = per_search
        self.searches, self.used = {}, {}

    def plan(self, table, searches):
        if not _whole(searches) or searches < 1:
            raise BudgetError(f"{table}: {searches!r} planned searches")
        self.searches[table] = self.searches.get(table, 0) + searches
        self.used.setdefault(table, 0)

    def limit(self, table):
        return self.per_search * self.searches[table]

    def charge(self, table, trials):
        if table not in self.searches:
            raise BudgetError(f"{table}: trials of a table that the run did not plan")
        self.used[table] += trials
        if self.used[table] > self.limit(table):
            raise BudgetError(f"{table}: {self.used[table]} trials, over its limit of {self.limit(table)} "
                              f"({self.searches[table]} planned searches of {self.per_search} trials, "
                              f"[limits] search_trials)")

    def summary(self):
        return {table: {"trials": self.used[table], "limit": self.limit(table), "searches": self.searches[table]}
                for table in self.searches}
