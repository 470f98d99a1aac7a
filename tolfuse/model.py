"""Read model of the bitline, the reference and the latch"""

import json
import math
import numbers
from pathlib import Path

import numpy as np
from scipy import optimize, stats
from scipy.interpolate import RegularGridInterpolator

CORNERS = ("tt", "ss", "ff", "slown_cold", "slowp_cold")
MODES = ("normal", "verify")
SIDES = ("bl", "blb")

# Verify margin settings (MSEL[1:0]): reference loads on, reference legs on
MARGIN_SETTINGS = {"00": (8, 8), "01": (6, 8), "10": (8, 6), "11": (8, 5)}
REFERENCE_LEGS = 8

PARAMETER_FILE = Path(__file__).with_name("model_corners.json")

# Search range of a threshold, ohm
R_LOWEST = 1.0
R_HIGHEST = 1e8

LOAD_KEYS = ("strong_bl", "strong_blb", "weak_bl", "weak_blb")
CAPACITANCE_PARTS = ("wire", "devices", "hold")


class ModelError(ValueError):
    pass


def check_choice(value, allowed, what):
    if value not in allowed:
        raise ModelError(f"unknown {what} {value!r}; {what}s are: {', '.join(allowed)}")


def check_setting(msel):
    if not isinstance(msel, str):
        raise ModelError(f"margin setting must be a string such as '01', not {msel!r}")
    check_choice(msel, tuple(MARGIN_SETTINGS), "margin setting")
    return msel


def margin_ratio(msel):
    """Loads on over legs on in the reference, the k of a margin setting."""
    loads, legs = MARGIN_SETTINGS[check_setting(msel)]
    return loads / legs


def check_resistance(value, what):
    if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
        raise ModelError(f"{what} must be a resistance of 0 ohm or more, not {value!r}")
    return float(value)


def develop(voltage, current, capacitance, time):
    """V(time) of C dV/dt = I(V) from V(0) = voltage[0], with I linear between grid points.

    Each grid step is solved exactly: with I = I0 + g (V - V0) the step takes
    C / g ln(I1 / I0), and inside a step I grows as I0 exp(g t / C). A step that
    reaches I = 0 is never left, so the voltage settles at that zero.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if capacitance <= 0 or time < 0:
        raise ModelError(f"capacitance {capacitance} F and time {time} s must be positive")
    if current[0] <= 0:
        return float(voltage[0])

    # time to cross each grid step
    start, end = current[:-1], current[1:]
    step = np.diff(voltage)
    slope = (end - start) / step
    crossing = np.full(len(step), np.inf)
    blocked = np.nonzero(end <= 0)[0]
    passable = np.arange(len(step)) < (blocked[0] if len(blocked) else len(step))
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(passable, end / start, 1.0)
        flat = passable & (np.abs(ratio - 1) < 1e-9)
        bent = passable & ~flat
        crossing[flat] = capacitance * step[flat] / start[flat]
        crossing[bent] = capacitance * step[bent] * np.log(ratio[bent]) / (end[bent] - start[bent])
    elapsed = np.concatenate(([0.0], np.cumsum(crossing)))

    # step that holds the time, and the voltage inside it
    index = int(np.searchsorted(elapsed, time, side="right")) - 1
    if index >= len(step):
        raise ModelError(f"the node passes the end of its table ({voltage[-1]:.3f} V) before {time * 1e9:.2f} ns")
    remaining = time - elapsed[index]
    exponent = slope[index] * remaining / capacitance
    growth = remaining / capacitance if exponent == 0 else np.expm1(exponent) / slope[index]
    return float(voltage[index] + start[index] * growth)


def check_table(values, length, what):
    array = np.asarray(values, dtype=float)
    if array.shape != (length,) or not np.all(np.isfinite(array)):
        raise ModelError(f"{what}: needs {length} finite values")
    return array


def number(table, key, what):
    if key not in table:
        raise ModelError(f"{what}: no {key}")
    value = table[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ModelError(f"{what}.{key}: not a number ({value!r})")
    return float(value)


def part(table, key, what):
    if not isinstance(table, dict) or key not in table or not isinstance(table[key], dict):
        raise ModelError(f"{what}: no table {key}")
    return table[key]


class Corner:
    """Bitlines, reference and latch of one corner, from the figures of its block simulations."""

    def __init__(self, parameters, name="corner"):
        self.name = name
        try:
            self.read(parameters)
        except (TypeError, ValueError) as error:
            if isinstance(error, ModelError):
                raise
            raise ModelError(f"{name}: garbled parameters ({error})") from None
        self.cache = {}

    def read(self, parameters):
        name = self.name
        if not isinstance(parameters, dict):
            raise ModelError(f"{name}: parameters must be a table")
        if "voltage" not in parameters:
            raise ModelError(f"{name}: no voltage grid")
        self.voltage = np.asarray(parameters["voltage"], dtype=float)
        if self.voltage.ndim != 1 or len(self.voltage) < 3 or self.voltage[0] != 0 or np.any(np.diff(self.voltage) <= 0):
            raise ModelError(f"{name}.voltage: needs a rising grid from 0 V")
        size = len(self.voltage)

        # loads, positive into the bitline
        load = part(parameters, "load", name)
        self.load = {key: check_table(load.get(key), size, f"{name}.load.{key}") for key in LOAD_KEYS}

        # read NMOS of the selected cell, current against source (rows) and drain (columns)
        nmos = part(parameters, "read_nmos", name)
        drain = np.asarray(nmos.get("drain"), dtype=float)
        source = np.asarray(nmos.get("source"), dtype=float)
        if drain.ndim != 1 or source.ndim != 1 or len(drain) < 2 or len(source) < 2:
            raise ModelError(f"{name}.read_nmos: needs drain and source grids")
        self.read_nmos = {}
        for side in SIDES:
            table = np.asarray(nmos.get(side), dtype=float)
            if table.shape != (len(source), len(drain)) or not np.all(np.isfinite(table)):
                raise ModelError(f"{name}.read_nmos.{side}: needs {len(source)} rows of {len(drain)} finite values")
            self.read_nmos[side] = RegularGridInterpolator((source, drain), table, bounds_error=False, fill_value=None)

        # reference: eight weak loads against eight legs through the return switch
        reference = part(parameters, "reference", name)
        self.reference_load = check_table(reference.get("load"), size, f"{name}.reference.load")
        self.reference_legs = check_table(reference.get("legs"), size, f"{name}.reference.legs")

        # node capacitances
        capacitance = part(parameters, "capacitance", name)
        self.capacitance = {}
        for node in (*SIDES, "ref"):
            parts = part(capacitance, node, f"{name}.capacitance")
            self.capacitance[node] = sum(number(parts, key, f"{name}.capacitance.{node}") for key in CAPACITANCE_PARTS)
            if self.capacitance[node] <= 0:
                raise ModelError(f"{name}.capacitance.{node}: must be positive")

        # development time and latch offset of each mode
        self.t_dev = {mode: number(part(parameters, "t_dev", name), mode, f"{name}.t_dev") for mode in MODES}
        self.offset = {mode: number(part(parameters, "offset", name), mode, f"{name}.offset") for mode in MODES}
        self.offset_sigma = None
        self.noise = None
        if "offset_sigma" in parameters or "noise" in parameters:
            self.offset_sigma = {mode: number(part(parameters, "offset_sigma", name), mode, f"{name}.offset_sigma") for mode in MODES}
            self.noise = {mode: number(part(parameters, "noise", name), mode, f"{name}.noise") for mode in MODES}

    def cell_current(self, voltage, r_link, side):
        """Current of the selected cell with its bitline at voltage: read NMOS over the link.

        SL is taken at 0 V, because its rise in a read is common to both latch inputs.
        """
        voltage = np.asarray(voltage, dtype=float)
        nmos = self.read_nmos[side]
        if r_link == 0:
            return nmos(np.column_stack((np.zeros_like(voltage), voltage)))

        # The source settles where the NMOS current equals source / r_link.
        low = np.zeros_like(voltage)
        high = voltage.copy()
        for _ in range(48):
            middle = (low + high) / 2
            surplus = nmos(np.column_stack((middle, voltage))) - middle / r_link
            low = np.where(surplus > 0, middle, low)
            high = np.where(surplus > 0, high, middle)
        return (low + high) / 2 / r_link

    def bitline(self, r_link, mode, side):
        """Bitline voltage when the input switches open, with the link r_link selected."""
        key = (side, mode, r_link)
        if key not in self.cache:
            strength = "weak" if mode == "verify" else "strong"
            current = self.load[f"{strength}_{side}"] - self.cell_current(self.voltage, r_link, side)
            self.cache[key] = develop(self.voltage, current, self.capacitance[side], self.t_dev[mode])
        return self.cache[key]

    def reference(self, msel="00"):
        """REF voltage when the input switches open in a verify read at a margin setting.

        The block data hold the eight loads and the eight legs together, and each
        load and each leg carries an eighth. A leg that is off keeps its drain on REF,
        so the REF capacitance stays whole. The eight-leg run sets the return
        switch's drop, which with fewer legs on is slightly less.
        """
        key = ("ref", check_setting(msel))
        if key not in self.cache:
            loads, legs = MARGIN_SETTINGS[msel]
            current = (loads * self.reference_load - legs * self.reference_legs) / REFERENCE_LEGS
            self.cache[key] = develop(self.voltage, current, self.capacitance["ref"], self.t_dev["verify"])
        return self.cache[key]

    def margin(self, r_blown, mode, side="bl", r_partner=200.0, offset=None, msel="00"):
        """Held difference beyond the latch offset, positive when the blown link reads blown.

        The latch reads 1 when INP - INN exceeds its offset. In verify INP holds the
        selected side and INN holds REF. In a normal read INP holds BL and INN holds
        BLB, so a blown BLB link must drive the difference below the offset. The
        margin setting acts on REF alone, so a normal read ignores it.
        """
        offset = self.offset[mode] if offset is None else offset
        blown = self.bitline(r_blown, mode, side)
        if mode == "verify":
            return blown - self.reference(msel) - offset
        partner = self.bitline(r_partner, mode, "blb" if side == "bl" else "bl")
        return blown - partner - offset if side == "bl" else blown - partner + offset

    def threshold(self, mode, side="bl", r_partner=200.0, offset=None, msel="00"):
        """Blown resistance at which the bit flips, ohm."""
        check_choice(mode, MODES, "mode")
        check_choice(side, SIDES, "side")
        check_setting(msel)
        r_partner = check_resistance(r_partner, "r_partner")

        def signal(log_r):
            return self.margin(math.exp(log_r), mode, side, r_partner, offset, msel)

        low, high = math.log(R_LOWEST), math.log(R_HIGHEST)
        if signal(low) > 0 or signal(high) < 0:
            raise ModelError(f"{self.name}: no {mode} threshold on the {side} side between {R_LOWEST:g} and {R_HIGHEST:g} ohm")
        return math.exp(optimize.brentq(signal, low, high, xtol=1e-10))

    def read_resistance(self, side="bl"):
        """R_rd, ohm: the read NMOS in a verify read at the default threshold.

        Its drain is the bitline's held verify voltage with the link at R_D, and its
        source sits at the link current times R_D, so R_rd is V_BL / I - R_D.
        """
        check_choice(side, SIDES, "side")
        r_default = self.threshold("verify", side)
        v_bitline = self.bitline(r_default, "verify", side)
        current = float(self.cell_current(np.array([v_bitline]), r_default, side)[0])
        if current <= 0:
            raise ModelError(f"{self.name}: no cell current at {v_bitline:.3f} V on the {side} side")
        return v_bitline / current - r_default

    def margin_formula(self, msel, side="bl"):
        """k (R_D + R_rd) - R_rd, ohm, with R_D and R_rd of this corner's blocks."""
        ratio = margin_ratio(msel)
        r_default = self.threshold("verify", side)
        r_read = self.read_resistance(side)
        return ratio * (r_default + r_read) - r_read

    def sigma(self, mode=None):
        """Sigma of the latch offset and the held-input noise together, volt; the larger mode's without a mode."""
        if self.offset_sigma is None:
            raise ModelError(f"{self.name}: no offset sigma or noise; these come from make characterise")
        if mode is None:
            return max(self.sigma(mode) for mode in MODES)
        check_choice(mode, MODES, "mode")
        return math.hypot(self.offset_sigma[mode], self.noise[mode])

    def bit_error(self, r_blown, mode, r_partner=200.0):
        """Probability that one bit reads wrong, for the BL link blown to r_blown."""
        check_choice(mode, MODES, "mode")
        r_blown = check_resistance(r_blown, "r_blown")
        r_partner = check_resistance(r_partner, "r_partner")
        return float(stats.norm.sf(self.margin(r_blown, mode, "bl", r_partner) / self.sigma(mode)))


def load_parameters(path=PARAMETER_FILE):
    """The corner tables of the parameter file, checked; fails on a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no model parameter file; make characterise writes it")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: garbled parameter file ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("corners"), dict):
        raise ModelError(f"{path}: no corners table")
    if missing := [corner for corner in CORNERS if corner not in data["corners"]]:
        raise ModelError(f"{path}: no parameters for {', '.join(missing)}")
    corners = {corner: Corner(data["corners"][corner], f"{path.name}:{corner}") for corner in CORNERS}
    for corner, model in corners.items():
        if model.offset_sigma is None:
            raise ModelError(f"{path}: {corner} has no offset sigma or noise")
    return corners


_corners = {}


def corner_model(corner):
    check_choice(corner, CORNERS, "corner")
    if not _corners:
        _corners.update(load_parameters())
    return _corners[corner]


def threshold(mode, corner, side="bl", r_partner=200.0, msel="00"):
    """Blown resistance (ohm) at which a bit flips: against REF in verify, against r_partner in a normal read.

    msel is the verify margin setting, "00" (the default) to "11".
    """
    check_choice(mode, MODES, "mode")
    return corner_model(corner).threshold(mode, side, r_partner, msel=msel)


def read_resistance(corner, side="bl"):
    """The read NMOS (ohm) in series with the link in a verify read at the default threshold."""
    return corner_model(corner).read_resistance(side)


def margin_formula(corner, msel, side="bl"):
    """Threshold of a margin setting (ohm) by k (R_D + R_rd) - R_rd, k its loads on over legs on."""
    return corner_model(corner).margin_formula(msel, side)


def bit_error(r_blown, mode, corner, r_partner=200.0):
    """Probability that one bit with its BL link blown to r_blown reads wrong.

    A normal read goes wrong when the bit reads intact against its partner, a
    verify read when the blown link does not read above the threshold.
    """
    check_choice(mode, MODES, "mode")
    return corner_model(corner).bit_error(r_blown, mode, r_partner)


def sigma_v(corner, mode=None):
    """Sigma (V) of the latch offset with the held-input noise, the larger of the two modes without a mode."""
    return corner_model(corner).sigma(mode)
