import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from kite_shift.reading import read_toml

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "handcalc" / "level1.toml"

CORNERS = ("typ", "slow", "fast", "fight_cold", "fight_hot")
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
ENTRIES = ("w_um", "l_um", "kp_ua_v2", "vt0_v", "gamma_v_half", "phi2_v", "lambda_v")

VOLTAGE_TOLERANCE = 1e-10
CURRENT_TOLERANCE = 1e-12
NEWTON_TOLERANCE = 1e-13
NEWTON_STEPS = 40

CUTOFF = "cutoff"
LINEAR = "linear"
SATURATION = "saturation"


class HandcalcError(ValueError):
    pass


class TableError(HandcalcError):
    pass


class CutoffError(HandcalcError):
    pass


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HandcalcError(f"{name}: expected a finite number, found {value!r}")
    return float(value)


def _bisect(above, low, high, tolerance):
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if above(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


@dataclass(frozen=True)
class Level1:
    kp: float
    vt0: float
    gamma: float
    phi2: float
    lam: float
    w: float = 1.0
    l: float = 1.0

    @property
    def beta(self):
        return self.kp * self.w / self.l

    def threshold(self, vsb=0.0):
        # body effect, Ayers, Digital Integrated Circuits: Analysis and Design, section 4.3
        if self.phi2 + vsb < 0:
            raise HandcalcError(
                f"source-body bias {vsb:.4g} V forward biases the junction beyond 2 phi_F = {self.phi2:.4g} V")
        return self.vt0 + self.gamma * (math.sqrt(self.phi2 + vsb) - math.sqrt(self.phi2))

    def region(self, vgs, vds, vsb=0.0):
        overdrive = vgs - self.threshold(vsb)
        if overdrive <= 0:
            return CUTOFF
        return SATURATION if vds >= overdrive else LINEAR

    def current(self, vgs, vds, vsb=0.0):
        # level-1 current, section 4.9.1
        if vds < 0:
            raise HandcalcError(f"drain {vds:.4g} V below the source; give the device with its terminals swapped")
        overdrive = vgs - self.threshold(vsb)
        if overdrive <= 0:
            return 0.0
        modulation = 1.0 + self.lam * vds
        if vds >= overdrive:
            return 0.5 * self.beta * overdrive * overdrive * modulation
        return self.beta * (overdrive - 0.5 * vds) * vds * modulation

    def drain_for(self, vgs, current, vsb, headroom):
        # least drain voltage that carries the current, in closed form in saturation and by Newton's
        # method on the linear-region cubic, started from the root without channel-length modulation
        overdrive = vgs - self.threshold(vsb)
        if overdrive <= 0 or current <= 0:
            return 0.0
        beta, lam = self.beta, self.lam
        if current > 0.5 * beta * overdrive * overdrive * (1.0 + lam * overdrive):
            if lam <= 0:
                return headroom
            return min((current / (0.5 * beta * overdrive * overdrive) - 1.0) / lam, headroom)
        discriminant = overdrive * overdrive - 2.0 * current / beta
        vds = overdrive - math.sqrt(discriminant) if discriminant > 0 else overdrive
        for _ in range(NEWTON_STEPS):
            error = beta * (overdrive - 0.5 * vds) * vds * (1.0 + lam * vds) - current
            slope = beta * ((overdrive - vds) * (1.0 + lam * vds) + lam * (overdrive - 0.5 * vds) * vds)
            if slope <= 0:
                break
            step = error / slope
            vds = min(max(vds - step, 0.0), overdrive)
            if abs(step) <= NEWTON_TOLERANCE * overdrive:
                break
        return min(vds, headroom)


# parameter table

def _read_table(path):
    return read_toml(path, "level-1 table", TableError)


def _device(path, name, entries):
    if not isinstance(entries, dict):
        raise TableError(f"{path}: [{name}] is not a table")
    for key in entries:
        if key not in ENTRIES:
            raise TableError(f"{path}: [{name}] has the unknown key '{key}'")
    values = {}
    for key in ENTRIES:
        if key not in entries:
            raise TableError(f"{path}: [{name}] is missing '{key}'")
        value = entries[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"{path}: [{name}] {key} is not a finite number ({value!r})")
        if value <= 0:
            raise TableError(f"{path}: [{name}] {key} is not positive ({value!r})")
        values[key] = float(value)
    return Level1(
        kp=values["kp_ua_v2"] * 1e-6,
        vt0=values["vt0_v"],
        gamma=values["gamma_v_half"],
        phi2=values["phi2_v"],
        lam=values["lambda_v"],
        w=values["w_um"],
        l=values["l_um"],
    )


def load_table(path=TABLE):
    data = _read_table(path)
    table = {}
    for corner, devices in data.items():
        if corner not in CORNERS:
            raise TableError(f"{path}: [{corner}] is not a corner")
        if not isinstance(devices, dict):
            raise TableError(f"{path}: [{corner}] is not a table")
        table[corner] = {}
        for device, entries in devices.items():
            if device not in DEVICES:
                raise TableError(f"{path}: [{corner}.{device}] is not a device")
            table[corner][device] = _device(path, f"{corner}.{device}", entries)

    # every corner and device
    for corner in CORNERS:
        for device in DEVICES:
            if device not in table.get(corner, {}):
                raise TableError(f"{path}: [{corner}.{device}] is missing")
    return table


# inverter critical voltages, section 6.4, with vtp as the magnitude

def _inverter(kr, vdd, vtn, vtp):
    kr = _finite("KR", kr)
    vdd = _finite("supply", vdd)
    vtn = _finite("NMOS threshold", vtn)
    vtp = _finite("PMOS threshold", vtp)
    if kr <= 0:
        raise HandcalcError(f"KR {kr:.4g} is not positive")
    if vdd <= 0:
        raise HandcalcError(f"supply {vdd:.4g} V is not positive")
    if vtn >= vdd - vtp:
        raise CutoffError(
            f"VTN {vtn:.4g} V and |VTP| {vtp:.4g} V leave no input at which both devices "
            f"conduct from a {vdd:.4g} V supply")
    return kr, vdd, vtn, vtp


def _within_rails(name, value, vdd):
    if not 0.0 <= value <= vdd:
        raise HandcalcError(f"{name} {value:.4g} V lies outside the rails 0 to {vdd:.4g} V")
    return value


def _midpoint(kr, vdd, vtn, vtp):
    root = math.sqrt(kr)
    return (vtn + (vdd - vtp) / root) / (1.0 + 1.0 / root)


def switching_threshold(kr, vdd, vtn, vtp):
    # equation 6.27
    kr, vdd, vtn, vtp = _inverter(kr, vdd, vtn, vtp)
    return _within_rails("VM", _midpoint(kr, vdd, vtn, vtp), vdd)


def ratio_for_threshold(vm, vdd, vtn, vtp):
    # equation 6.28
    vm = _finite("VM", vm)
    _inverter(1.0, vdd, vtn, vtp)
    _within_rails("wanted VM", vm, vdd)
    if not vtn < vm < vdd - vtp:
        raise HandcalcError(
            f"no KR puts VM at {vm:.4g} V; it must lie between VTN = {vtn:.4g} V "
            f"and VDD - |VTP| = {vdd - vtp:.4g} V")
    return ((vdd - vtp - vm) / (vm - vtn)) ** 2


def _slope_regime_two(kr, vdd, vtn, vtp, vin):
    # dVout/dVin of equation 6.23, vout = vin + |VTP| + root
    nmos = vin - vtn
    pmos = vdd - vin - vtp
    root = math.sqrt(max(pmos * pmos - kr * nmos * nmos, 0.0))
    return -math.inf if root == 0 else 1.0 - (pmos + kr * nmos) / root


def _slope_regime_four(kr, vdd, vtn, vtp, vin):
    # dVout/dVin of equations 6.29 and 6.30, vout = vin - VTN - root
    nmos = vin - vtn
    pmos = vdd - vin - vtp
    root = math.sqrt(max(nmos * nmos - pmos * pmos / kr, 0.0))
    return -math.inf if root == 0 else 1.0 - (nmos + pmos / kr) / root


def input_low_voltage(kr, vdd, vtn, vtp):
    kr, vdd, vtn, vtp = _inverter(kr, vdd, vtn, vtp)
    vm = _midpoint(kr, vdd, vtn, vtp)

    # unity gain between VTN and VM
    vil = _bisect(lambda vin: _slope_regime_two(kr, vdd, vtn, vtp, vin) <= -1.0, vtn, vm, VOLTAGE_TOLERANCE)
    return _within_rails("VIL", vil, vdd)


def input_high_voltage(kr, vdd, vtn, vtp):
    kr, vdd, vtn, vtp = _inverter(kr, vdd, vtn, vtp)
    vm = _midpoint(kr, vdd, vtn, vtp)

    # unity gain between VM and VDD - |VTP|
    vih = _bisect(lambda vin: _slope_regime_four(kr, vdd, vtn, vtp, vin) >= -1.0, vm, vdd - vtp, VOLTAGE_TOLERANCE)
    return _within_rails("VIH", vih, vdd)


@dataclass(frozen=True)
class CriticalVoltages:
    vil: float
    vm: float
    vih: float
    vol: float
    voh: float

    @property
    def nml(self):
        return self.vil - self.vol

    @property
    def nmh(self):
        return self.voh - self.vih


def critical_voltages(kr, vdd, vtn, vtp, vol=0.0, voh=None):
    # Take VOL and VOH from the driving stage, which may sit on another supply.
    voh = vdd if voh is None else voh
    return CriticalVoltages(
        vil=input_low_voltage(kr, vdd, vtn, vtp),
        vm=switching_threshold(kr, vdd, vtn, vtp),
        vih=input_high_voltage(kr, vdd, vtn, vtp),
        vol=_finite("VOL", vol),
        voh=_finite("VOH", voh),
    )


# series stack, section 6.14

@dataclass(frozen=True)
class StackPoint:
    current: float
    sources: tuple
    thresholds: tuple
    regions: tuple


def _walk(devices, gates, current, top):
    # least node voltages for a current
    source = 0.0
    sources = []
    for device, gate in zip(devices, gates):
        sources.append(source)
        headroom = top - source
        vgs = gate - source
        if device.current(vgs, headroom, source) < current:
            return None
        source += device.drain_for(vgs, current, source, headroom)
    return sources


def _stack_cutoff(devices, gates):
    # gate at or below VT0
    for index, (device, gate) in enumerate(zip(devices, gates)):
        if gate <= device.vt0:
            return index
    return None


def _stack(devices, gates, top):
    if top <= 0 or _stack_cutoff(devices, gates) is not None:
        return 0.0, [0.0] * len(devices)

    # bisection on the current
    low, high = 0.0, devices[0].current(gates[0], top, 0.0)
    tolerance = high * CURRENT_TOLERANCE
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if _walk(devices, gates, middle, top) is None:
            high = middle
        else:
            low = middle
    return low, _walk(devices, gates, low, top)


def series_stack(devices, gates, top):
    devices = tuple(devices)
    gates = tuple(_finite("gate", gate) for gate in gates)
    top = _finite("top drain", top)
    if not devices or len(devices) != len(gates):
        raise HandcalcError(f"{len(devices)} devices and {len(gates)} gate voltages do not pair up")
    if top < 0:
        raise HandcalcError(f"top drain {top:.4g} V is below the grounded bottom source")
    index = _stack_cutoff(devices, gates)
    if index is not None and top > 0:
        raise CutoffError(
            f"stack device {index} stays in cutoff: gate {gates[index]:.4g} V is not above "
            f"its threshold {devices[index].vt0:.4g} V")

    current, sources = _stack(devices, gates, top)
    drains = sources[1:] + [top]
    thresholds = tuple(device.threshold(source) for device, source in zip(devices, sources))
    regions = tuple(
        device.region(gate - source, drain - source, source)
        for device, gate, source, drain in zip(devices, gates, sources, drains))
    return StackPoint(current=current, sources=tuple(sources), thresholds=thresholds, regions=regions)


# static gate of a parallel pull-up and a series pull-down

@dataclass(frozen=True)
class NandGate:
    pull_up: tuple
    pull_down: tuple
    vdd: float
    pmos_body: float | None = None

    def __post_init__(self):
        if not self.pull_up or len(self.pull_up) != len(self.pull_down):
            raise HandcalcError(
                f"{len(self.pull_up)} PMOS and {len(self.pull_down)} NMOS do not pair up into inputs")
        _finite("supply", self.vdd)
        if self.vdd <= 0:
            raise HandcalcError(f"supply {self.vdd:.4g} V is not positive")

    @property
    def inputs(self):
        return len(self.pull_down)

    def _pmos_bias(self):
        return 0.0 if self.pmos_body is None else self.pmos_body - self.vdd

    def pull_up_current(self, inputs, vout):
        vsb = self._pmos_bias()
        return sum(device.current(self.vdd - vin, self.vdd - vout, vsb)
                   for device, vin in zip(self.pull_up, inputs))

    def pull_down_current(self, inputs, vout):
        return _stack(self.pull_down, inputs, vout)[0]

    def _levels(self, varied, vin, held):
        varied = set(varied)
        if not varied or not varied <= set(range(self.inputs)):
            raise HandcalcError(f"inputs {sorted(varied)} are not a choice among 0 to {self.inputs - 1}")
        held = self.vdd if held is None else held
        return [vin if index in varied else held for index in range(self.inputs)]

    def output(self, inputs):
        inputs = [_finite("input", vin) for vin in inputs]
        if len(inputs) != self.inputs:
            raise HandcalcError(f"{len(inputs)} input voltages for a gate of {self.inputs} inputs")
        if self.pull_up_current(inputs, 0.0) == 0 and self.pull_down_current(inputs, self.vdd) == 0:
            raise CutoffError(f"output floats at inputs {inputs}: pull-up and pull-down both stay in cutoff")
        return _bisect(
            lambda vout: self.pull_up_current(inputs, vout) <= self.pull_down_current(inputs, vout),
            0.0, self.vdd, VOLTAGE_TOLERANCE)

    def curve(self, varied, held=None, high=None, points=51):
        high = self.vdd if high is None else high
        if points < 2:
            raise HandcalcError(f"a curve of {points} points")
        steps = [high * index / (points - 1) for index in range(points)]
        return [(vin, self.output(self._levels(varied, vin, held))) for vin in steps]

    def threshold(self, varied, held=None):
        # Solve the current balance at vout = vin directly. It is the same point of the
        # curve and needs one bisection instead of two nested ones.
        def balance(v):
            inputs = self._levels(varied, v, held)
            return self.pull_up_current(inputs, v), self.pull_down_current(inputs, v)

        def pulled_down(v):
            up, down = balance(v)
            return up <= down

        if balance(0.0)[0] == 0:
            raise CutoffError("the pull-up stays in cutoff with the varied inputs at ground")
        if balance(self.vdd)[1] == 0:
            raise CutoffError("the pull-down stack stays in cutoff with the varied inputs at the supply")
        vm = _bisect(pulled_down, 0.0, self.vdd, VOLTAGE_TOLERANCE)
        # Check both currents at the result. Across a dead band both are zero, and the
        # bisection stops at its lower edge.
        up, down = balance(vm)
        if up == 0 or down == 0:
            raise CutoffError(f"pull-up and pull-down both stay in cutoff near {vm:.4g} V, so there is no VM")
        return vm

    def threshold_range(self, choices, held=None):
        # extreme subcases, section 6.14
        found = [self.threshold(varied, held) for varied in choices]
        if not found:
            raise HandcalcError("no choice of varied inputs")
        return min(found), max(found)


# critical voltages of any transfer curve, given as a function of the input

SLOPE_STEP = 1e-3
CURVE_TOLERANCE = 1e-5


def slope(transfer, vin, step=SLOPE_STEP):
    return (transfer(vin + step) - transfer(vin - step)) / (2 * step)


@dataclass(frozen=True)
class TransferPoints:
    vil: float
    vm: float
    vih: float


def transfer_points(transfer, vdd, inverting, tolerance=CURVE_TOLERANCE):
    # VM is where an inverting curve meets vout = vin (section 6.4) and where a
    # non-inverting one crosses half the supply
    vdd = _finite("supply", vdd)
    if vdd <= 0:
        raise HandcalcError(f"supply {vdd:.4g} V is not positive")
    if inverting:
        def passed(vin):
            return transfer(vin) <= vin
    else:
        def passed(vin):
            return transfer(vin) >= vdd / 2
    if passed(0.0) or not passed(vdd):
        raise HandcalcError(f"the curve does not switch between 0 and {vdd:.4g} V")
    vm = _bisect(passed, 0.0, vdd, tolerance)

    def steep(vin):
        return abs(slope(transfer, vin)) >= 1.0

    # unity gain on each side of VM
    if not steep(vm):
        raise HandcalcError(f"the gain at VM = {vm:.4g} V is {abs(slope(transfer, vm)):.3g}, below 1")
    for rail in (0.0, vdd):
        if steep(rail):
            raise HandcalcError(f"the gain at {rail:.4g} V is {abs(slope(transfer, rail)):.3g}, not below 1")
    vil = _bisect(steep, 0.0, vm, tolerance)
    vih = _bisect(lambda vin: not steep(vin), vm, vdd, tolerance)
    return TransferPoints(vil=vil, vm=vm, vih=vih)


# three-input NAND of Figure 6.46

NAND3_VDD = 2.5
NAND3_LAMBDAS = (0.01, 0.05)
NAND3_BOOK = {"I": 1.14, "II": 1.35, "III": 1.46}
NAND3_CASES = {
    "I": ((0,), (1,), (2,)),
    "II": ((1, 2), (0, 2), (0, 1)),
    "III": ((0, 1, 2),),
}
INPUT_NAMES = "ABC"

# 2 phi_F of 0.7 V is not stated with the figure. It is the book's value for its
# 1e16 cm^-3 substrate, phi_F = -0.35 V in Examples 4.1 and 4.3 of section 4.3,
# and PHI = 0.7 V in the level-1 tables of chapter 6 (Tables 6.6 and 6.7).
NAND3_PHI2 = 0.7


def nand3(lam):
    # input A at the bottom
    pmos = Level1(kp=100e-6, vt0=0.5, gamma=0.1, phi2=NAND3_PHI2, lam=lam)
    nmos = Level1(kp=300e-6, vt0=0.5, gamma=0.1, phi2=NAND3_PHI2, lam=lam)
    return NandGate(pull_up=(pmos,) * 3, pull_down=(nmos,) * 3, vdd=NAND3_VDD)


def input_names(varied):
    return "".join(INPUT_NAMES[index] for index in varied)


def nand3_thresholds():
    thresholds = {}
    for lam in NAND3_LAMBDAS:
        gate = nand3(lam)
        for case, choices in NAND3_CASES.items():
            for varied in choices:
                thresholds[case, input_names(varied), lam] = gate.threshold(varied)
    return thresholds


def nand3_report(thresholds=None):
    thresholds = nand3_thresholds() if thresholds is None else thresholds

    # table rows, one per case
    header = ("case", "inputs varied", *(f"VM at lambda {lam:g} 1/V" for lam in NAND3_LAMBDAS), "book")
    rows = []
    for case, choices in NAND3_CASES.items():
        names = [input_names(varied) for varied in choices]
        cells = []
        for lam in NAND3_LAMBDAS:
            found = [thresholds[case, name, lam] for name in names]
            least, greatest = min(found), max(found)
            cells.append(f"{least:.3f}" if len(found) == 1 else f"{least:.3f} to {greatest:.3f}")
        varied = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " or " + names[-1]
        rows.append((case, varied, *cells, f"{NAND3_BOOK[case]:.2f}"))

    # distance of the nearest subcase from each figure
    distance = {}
    for lam in NAND3_LAMBDAS:
        distance[lam] = max(
            min(abs(thresholds[case, input_names(varied), lam] - figure) for varied in NAND3_CASES[case])
            for case, figure in NAND3_BOOK.items())
    better = min(NAND3_LAMBDAS, key=distance.get)
    other = next(lam for lam in NAND3_LAMBDAS if lam != better)

    widths = [max(len(line[column]) for line in (header, *rows)) for column in range(len(header))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in (header, *rows)]
    lines.append("")
    lines.append(
        f"With the subcase nearest each figure, lambda {better:g} 1/V matches the book better, "
        f"within {distance[better] * 1000:.1f} mV of all three against {distance[other] * 1000:.1f} mV "
        f"for lambda {other:g} 1/V.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3.11 -m kite_shift.handcalc")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("nand3", help="switching thresholds of the three-input NAND of Figure 6.46")
    parser.parse_args(argv)
    print(nand3_report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
