# ---------------------------------------------------------------------------
# conditions.py  study axes, ranges, grids and settings
# ---------------------------------------------------------------------------

import dataclasses
from dataclasses import dataclass

from . import kit

# ---------------------------------------------------------------------------
# Study settings
# ---------------------------------------------------------------------------

TAU_RISE = 5e-12           # s
TAU_FALL = 50e-12          # s
Q_LOW_FC = 0.1             # bisection bracket, fC
Q_HIGH_FC = 2000.0
BISECTION_STEPS = 12       # final bracket ratio 1.0024
STRIKE_STOP = 0.4e-9       # s, transient length of one strike
STRIKE_STEP = 1e-12        # s, also the largest internal step
STOP_AT_CROSSING = True    # a transient ends at its first VDD/2 crossing
POINTS_PER_DECK = 200
CRITERION = "vdd/2"        # upset when the struck output crosses VDD/2


# Bias-dependent current model of the generated width.  The reservoir gives
# up its charge with a time constant of DRAIN_RES * RESERVOIR_CAP (5 ps),
# throttled by tanh(V_junction / JUNCTION_LIMIT) once the struck junction's
# bias collapses, which is the plateau.
CHARGE_PER_LET = 10.36     # fC/um per MeV cm2/mg
COLLECTION_DEPTH = 1.0     # um, L_c
RESERVOIR_CAP = 1e-12      # F
DRAIN_RES = 5.0            # ohm
JUNCTION_LIMIT = 0.05      # V
LET_LOW = 0.1              # LET_TH bisection bracket, MeV cm2/mg
LET_HIGH = 80.0
THRESHOLD_STEPS = 14       # final bracket ratio 1.0004
# LET_TH is tabulated with every temperature interval of the width grid cut
# in thirds, because a width just above threshold moves 25 times as much as
# LET_TH does, and LET_TH bends with temperature below 1 V.
THRESHOLD_TEMP_PARTS = 3
# Nodes of LET / LET_TH.  They are close between 1.1 and 2, where the width
# bends from its square-root rise onto the plateau at a nu that moves with
# supply and temperature.
NU = (1.02, 1.05, 1.1, 1.16, 1.22, 1.28, 1.34, 1.4, 1.45, 1.5, 1.6, 1.7, 1.8, 1.9, 2.0,
      2.25, 2.6, 3.2, 3.8, 4.5, 5.5, 7.0, 10.0, 14.0, 20.0, 28.0, 40.0, 56.0, 80.0, 112.0,
      160.0, 224.0, 320.0)
WIDTH_STOP_BASE = 0.5e-9   # s, added to the plateau estimate
WIDTH_STOP_MARGIN = 1.5    # times Q over the restoring current
RECOVERY_SHARE = 0.1       # a recovered node lies within this share of VDD of its rail
RESERVOIR_EMPTY = 1e-3     # share of the deposited charge left when a run may end
WIDTH_SETTLE = 0.3e-9      # s, no width run ends before this
LONG_RUN = 5e-9            # s, width runs whose stop estimate passes this take
LONG_STEP = 10e-12         # s, LONG_STEP with LONG_METHOD, because trapezoidal
LONG_METHOD = "gear"       # steps of 10 ps ring and abort where the junction collapses
WIDTH_POINTS_PER_DECK = 120

# Propagation of a trapezoidal input pulse.  The input is an ideal PWL source
# and the load C_OUT alone, so a row at S_T and C_OUT is the row at S_T = 1
# and C_OUT / S_T.
PROP_T_LOW = 1e-12         # s, T_TH bisection bracket, also the T_IN range
PROP_T_HIGH = 5e-9
PROP_STEPS = 14            # final bracket ratio 1.0005
PROP_START = 20e-12        # s, input pulse start
PROP_SETTLE = 0.5e-9       # s, after the input's end
PROP_STEP = 1e-12          # s, also the largest internal step
EDGE_SHARE = 0.1           # edges from 10 % to 90 % of VDD
FULL_SWING = 0.9           # output excursion with measurable edges, share of VDD
FULL_STEPS = 8             # halvings of the least fully swinging T_IN between its nodes
KNEE = 1.04                # T_IN / T_90 of the point that resolves the edge's fall past T_90
RAIL_SWING = 0.98          # output excursion from which T_OUT - T_IN holds
SETTLE_SHARE = 0.01        # and the swing and edge moved less than this from the node before
SENSE_POINTS = ((1.2, 25.0), (0.8, -40.0))     # V, C of the sensitising operating points
PROP_INTERPOLANT = "area_aligned"  # query rule, chosen by bench/propagated_rules.py
# Nodes of T_IN / T_TH.  T_OUT rises as sqrt(mu - 1) next to threshold, so the
# nodes are dense below 1.5; a row ends at its first node at which input and
# output both reach their rails.
MU = (1.01, 1.02, 1.04, 1.06, 1.1, 1.15, 1.2, 1.25, 1.35, 1.45, 1.6, 1.8, 2.0, 2.3, 2.7, 3.2,
      4.0, 5.0, 6.5, 8.0, 10.0, 13.0, 16.0, 20.0, 25.0, 32.0, 40.0, 50.0, 64.0, 80.0, 100.0,
      128.0, 160.0, 200.0, 256.0, 320.0, 400.0, 500.0)


def propagated_settings():
    """Settings that define T_TH, T_OUT and the output edge."""
    return {"prop_source": "pwl", "prop_edge_share": EDGE_SHARE, "prop_criterion": CRITERION,
            "prop_load": "none", "prop_full_swing": FULL_SWING}


def qcrit_settings():
    """Settings that define critical charge, as written into every CELL.set."""
    return {"tau_rise": TAU_RISE, "tau_fall": TAU_FALL, "load": kit.LOAD_CELL,
            "criterion": CRITERION}


def generated_settings():
    """Settings that define LET_TH and the generated width, beside qcrit_settings."""
    return dict(qcrit_settings(), charge_per_let=CHARGE_PER_LET, collection_depth=COLLECTION_DEPTH,
                reservoir_cap=RESERVOIR_CAP, drain_res=DRAIN_RES, junction_limit=JUNCTION_LIMIT)


def split_grid(values, parts):
    """values with every interval cut into parts equal pieces, rounded to 1e-4."""
    points = []
    for low, high in zip(values[:-1], values[1:]):
        points += [round(low + (high - low) * k / parts, 4) for k in range(parts)]
    return tuple(points + [values[-1]]) if values else ()


def charge_fc(let):
    """Deposited charge in fC of a strike of the given LET."""
    return CHARGE_PER_LET * let * COLLECTION_DEPTH

# ---------------------------------------------------------------------------
# Axes
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class Axis:
    name: str
    unit: str
    low: float
    high: float
    grid: tuple
    nominal: float


VDD = Axis("vdd", "V", 0.80, 1.20, (0.80, 0.85, 0.90, 0.95, 1.00, 1.10, 1.20), 1.20)
TEMP = Axis("temp", "C", -40.0, 125.0, (-40.0, 25.0, 125.0), 25.0)
CL = Axis("cl", "fF", 0.0, 10.0, (0.0, 2.0, 5.0, 10.0), 2.0)
S_T = Axis("s_t", "", 1, 4, (1, 2, 4), 1)
S_L = Axis("s_l", "", 1, 4, (1, 2, 4), 1)
LET = Axis("let", "MeV cm2/mg", 1.0, 80.0, (1, 2, 5, 10, 20, 40, 60, 80), 10.0)
T_IN = Axis("t_in", "ps", PROP_T_LOW / 1e-12, PROP_T_HIGH / 1e-12, (), 200.0)
T_EDGE = Axis("t_edge", "ps", 10.0, 1000.0, (10.0, 40.0, 120.0, 400.0, 1000.0), 20.0)
C_OUT = Axis("c_out", "fF", 0.25, 24.0, (0.25, 1.0, 3.0, 6.0, 12.0, 24.0), 3.0)

AXES = {axis.name: axis for axis in (VDD, TEMP, CL, S_T, S_L, LET, T_IN, T_EDGE, C_OUT)}


class ConditionError(ValueError):
    pass


def check(name, value):
    axis = AXES.get(name)
    if axis is None:
        raise ConditionError("unknown axis %r" % name)
    if not axis.low - 1e-9 <= value <= axis.high + 1e-9:
        raise ConditionError("%s = %g %s is outside the study range %g to %g"
                             % (name, value, axis.unit, axis.low, axis.high, ))
    return value


# ---------------------------------------------------------------------------
# Plans
# ---------------------------------------------------------------------------

METRICS = ("qcrit", "generated", "propagated")


# A pair S_T, S_L that no table holds is served from S_T / k, S_L / k
SCALE_FACTORS = (2, 4)


def parse_pair(word):
    """(s_t, s_l) of a size pair written S_TxS_L."""
    parts = word.split("x")
    if len(parts) != 2 or not all(part.isdigit() for part in parts):
        raise ConditionError("size pair %r is not S_TxS_L" % word)
    return int(parts[0]), int(parts[1])


def serving_pair(pair, held):
    """(held pair, k) that serves pair by scaling m, C_L and charge by k; None for none."""
    s_t, s_l = pair
    for k in SCALE_FACTORS:
        if s_t % k == 0 and s_l % k == 0 and (s_t // k, s_l // k) in held:
            return (s_t // k, s_l // k), k
    return None


@dataclass(frozen=True)
class Plan:
    cells: tuple
    sizes: tuple           # (s_t, s_l) pairs of every cell
    cl: tuple              # fF
    vdd: tuple             # V
    temp: tuple            # C
    extra_sizes: tuple = ()    # (cell, (s_t, s_l)) pairs of one cell only
    metrics: tuple = ("qcrit",)
    served: tuple = ()         # (s_t, s_l) pairs served by scaling a pair of sizes
    optional_metrics: tuple = ()   # built only when named, never by default
    c_out: tuple = ()          # fF, C_OUT / S_T of propagation
    t_edge: tuple = ()         # ps, input edge of propagation
    band: float = None         # mu below which propagated widths are left out

    def __post_init__(self):
        grids = [(self.cl, "cl"), (self.vdd, "vdd"), (self.temp, "temp")]
        if "propagated" in self.metrics + self.optional_metrics:
            grids += [(self.c_out, "c_out"), (self.t_edge, "t_edge")]
        elif self.c_out or self.t_edge:
            raise ConditionError("C_OUT and t_edge grids belong to a plan with propagation")
        for values, name in grids:
            if not values:
                raise ConditionError("plan has no %s values" % name)
            for value in values:
                check(name, value)
            if list(values) != sorted(set(values)):
                raise ConditionError("%s values must rise strictly: %s" % (name, values))
        for pair in self.served:
            if pair in self.sizes or serving_pair(pair, self.sizes) is None:
                raise ConditionError("served pair %s must be 2 or 4 times a pair of %s, not one of them"
                                     % (pair, self.sizes))
        for s_t, s_l in self.sizes + tuple(pair for _, pair in self.extra_sizes) + self.served:
            if s_t not in S_T.grid or s_l not in S_L.grid:
                raise ConditionError("size pair (%s, %s) is not on the size grid" % (s_t, s_l))
        for cell in self.cells:
            if cell not in kit.CELL_SET:
                raise ConditionError("cell %s is not in the study's cell set" % cell)
        unknown = sorted(set(self.metrics + self.optional_metrics) - set(METRICS))
        if unknown or not self.metrics:
            raise ConditionError("plan metrics %s; known are %s" % (", ".join(self.metrics) or "none",
                                                                    ", ".join(METRICS)))
        for cell, pair in self.extra_sizes:
            if cell not in self.cells:
                raise ConditionError("extra size pair for %s, which is not in the plan" % cell)
            if pair in self.sizes:
                raise ConditionError("size pair %s of %s is already common" % (pair, cell))

    def sizes_of(self, cell):
        return self.sizes + tuple(pair for name, pair in self.extra_sizes if name == cell)

    def with_cells(self, cells):
        """The plan narrowed to those of its cells in cells, with their own extra pairs."""
        return dataclasses.replace(self, cells=tuple(cell for cell in self.cells if cell in cells),
                                   extra_sizes=tuple(item for item in self.extra_sizes if item[0] in cells))

    @property
    def threshold_temp(self):
        """Temperatures of the LET_TH tables, finer than those of the widths."""
        return split_grid(self.temp, THRESHOLD_TEMP_PARTS)


# inv_1 is also built at unequal target and load sizes, so that a swap shows.
# Propagation is built only when asked for, because its table model does not
# yet meet the locked bound on this grid, so no written sample holds it.
SAMPLE = Plan(
    cells=("sg13g2_inv_1", "sg13g2_nand2_1"),
    sizes=((1, 1),),
    cl=(2.0, 5.0),
    vdd=VDD.grid,
    temp=TEMP.grid,
    extra_sizes=(("sg13g2_inv_1", (2, 4)),),
    metrics=("qcrit", "generated"),
    optional_metrics=("propagated",),
    c_out=(3.0, 6.0),
    t_edge=(40.0, 120.0),
    band=1.1,
)

# Both metrics are built at the pairs of the talk's width model, S_T at S_L = 1
# and S_L at S_T = 1.  The tables serve 2x2, 4x4, 2x4 and 4x2 from them by
# scaling m, C_L and the charge together.
MODEL_SIZES = ((1, 1), (2, 1), (4, 1), (1, 2), (1, 4))

LIBRARY = Plan(
    cells=kit.CELL_SET,
    sizes=MODEL_SIZES,
    cl=CL.grid,
    vdd=VDD.grid,
    temp=TEMP.grid,
    metrics=("qcrit", "generated"),
    served=((2, 2), (4, 4), (2, 4), (4, 2)),
)
