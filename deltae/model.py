"""Output-stage model of deltae, with its parameters from block runs on the core."""

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from deltae import spice, trim

F0 = 2.44e9
PERIOD = 1 / F0
OMEGA = 2 * math.pi * F0
SLICES = 64
SUBSTEPS = 4
R_LOAD = 50.0
BOND_OHM = 0.1
MODEL_TESTBENCH_PATH = spice.ROOT / "benches" / "model_tb.sp"

# block runs
GATE_END = spice.START_SETTLE + spice.WINDOW
GATE_TRAN = f"tran {spice.MAX_STEP} {GATE_END:.6g} {GATE_END - 0.5e-9:.6g} {spice.MAX_STEP}"
CHARGE_TRAN = "tran 1p 0.35n 0 1p"
RAMP_START = 0.1e-9
RAMP_END = 0.3e-9
IV_SWEEP = "dc Vsw_d -0.8 3.6 0.05 Vsw_g -1.0 2.6 0.05"
AC_SWEEP = "ac lin 3 2.44e9 7.32e9"
HARMONICS = 8
MILLER_SWEEP = f"ac lin {HARMONICS} 2.44e9 {HARMONICS * 2.44}e9"
MILLER_NAMES = tuple(f"k{n}_{part}" for n in range(1, HARMONICS + 1) for part in ("re", "im"))
REFERENCE_NAMES = ("mean",) + tuple(f"h{n}_{part}" for n in range(1, HARMONICS + 1) for part in ("re", "im"))
ANALYSES_PER_SET = 5 + len(spice.CODES)
NETWORK_NAMES = ("zo1_re", "zo1_im", "zo2_im", "tr_re", "tr_im", "zf_re", "zf_im")

# The conductance of each slice follows the drain as well as the gate, and the
# gate follows the drain through Cgd, so the steady state is found again with
# the drain of the last pass until both hold.
ITERATIONS = 200
DAMPING = 0.5
TOLERANCE_V = 1e-4

# The idle bank's loss conductance reaches the drain through a block that
# carries no DC, as the MIM in series with each loss does.
LOSS_BLOCK_F = 100e-12

# capacitor spread: the kit's one-sigma cap_cmim figures
DIES = 2000
SEED = 20261223
MIM_GLOBAL_SIGMA = 0.033
MIM_LOCAL_SIGMA = 0.01
UNIT_AREA_UM2 = 6.2 * 6.2
SCALES = np.linspace(0.85, 1.15, 13)
ZVS_WINDOW_V = 0.1


class ModelError(spice.SpiceError):
    pass


# Block-run decks

def block_lines(tag, point):
    lines = [f"option temp={spice.number(point.temp)}", *spice.point_alters(point)]

    lines += ["dc Vrep_g 0.2 1.2 1m",
              "let irep = -i(Vrep_d)",
              "meas dc vth when irep=1.111u",
              f'echo "{tag}_vth vth=$&vth"',
              "destroy all"]

    lines += [GATE_TRAN, f"wrdata {tag}_gate.dat v(sw_gate)", "destroy all",
              CHARGE_TRAN, f"wrdata {tag}_charge.dat v(q_d) i(Vq_d) i(Vq_g) v(c_g) i(Vc_d)", "destroy all",
              IV_SWEEP, f"wrdata {tag}_iv.dat v(sw_g) i(Vsw_d)", "destroy all"]

    lines += [MILLER_SWEEP]
    for n in range(HARMONICS):
        lines += [f"let k{n + 1}_re = real(v(sw_gate)[{n}])", f"let k{n + 1}_im = imag(v(sw_gate)[{n}])"]
    lines += [f'echo "{tag}_miller ' + " ".join(f"{name}=$&{name}" for name in MILLER_NAMES) + '"',
              "destroy all"]

    for code in spice.CODES:
        lines += [*spice.code_alters(code, point.vdrv), AC_SWEEP,
                  "let yb = -i(Vbank_ac)",
                  "let yb_re = real(yb[0])",
                  "let yb_im = imag(yb[0])",
                  f'echo "{tag}_bank code={code} re=$&yb_re im=$&yb_im"']
        if code == 0:
            lines += ["let zo = 1/(-i(Vout_ac))",
                      "let tr = v(rf_out)/(-i(Vout_ac))",
                      "let zf = 1/(-i(Vfeed_ac))",
                      "let zo1_re = real(zo[0])",
                      "let zo1_im = imag(zo[0])",
                      "let zo2_im = imag(zo[1])",
                      "let tr_re = real(tr[0])",
                      "let tr_im = imag(tr[0])",
                      "let zf_re = real(zf[0])",
                      "let zf_im = imag(zf[0])",
                      f'echo "{tag}_network ' + " ".join(f"{name}=$&{name}" for name in NETWORK_NAMES)
                      + '"']
        lines.append("destroy all")
    return lines


def deck_start(title, header, netlist):
    return [f"* deltae model {title}",
            f".include {Path(header).resolve()}",
            f".include {Path(netlist).resolve()}",
            f".include {MODEL_TESTBENCH_PATH}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames"]


def block_deck(header, netlist, points):
    lines = deck_start("block runs", header, netlist)
    for tag, point in points.items():
        lines += block_lines(tag, point)
    lines += [f'echo "{spice.END_MARK}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_blocks(workdir, header, netlist, init, points):
    temps = [point.temp for point in points.values() for _ in range(ANALYSES_PER_SET)]
    return spice.run_ngspice(block_deck(header, netlist, points), workdir, "blocks", init,
                             len(temps), temps)


def drain_source_lines(point, harmonics, mean):
    """Alters that set the gate run's drain to mean plus the harmonics, whose phases
    count from the start of the run's last period."""
    lines = [f"alter Vgate_d dc={spice.number(mean - point.vdd)}"]
    start = GATE_END - PERIOD
    for n, harmonic in enumerate(harmonics, 1):
        phasor = harmonic * np.exp(-1j * n * OMEGA * start)
        degrees = math.degrees(np.angle(phasor)) + 90
        lines.append(f"alter @Vh{n}[sin] = [ 0 {abs(phasor):.9g} {n * F0:.9g} 0 0 {degrees:.9g} ]")
    return lines


def gate_deck(header, netlist, drives):
    lines = deck_start("gate runs", header, netlist)
    for tag, (point, harmonics, mean) in drives.items():
        fields = " ".join(f"h{n}_re={spice.number(value.real)} h{n}_im={spice.number(value.imag)}"
                          for n, value in enumerate(harmonics, 1))
        lines += [f"option temp={spice.number(point.temp)}", *spice.point_alters(point),
                  *drain_source_lines(point, harmonics, mean),
                  GATE_TRAN, f"wrdata {tag}_gate_driven.dat v(sw_gate)", "destroy all",
                  f'echo "{tag}_reference mean={spice.number(mean)} {fields}"']
    lines += [f'echo "{spice.END_MARK}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_gates(workdir, header, netlist, init, drives):
    temps = [point.temp for point, _, _ in drives.values()]
    return spice.run_ngspice(gate_deck(header, netlist, drives), workdir, "gates", init,
                             len(temps), temps)


# Block-run readings

@dataclass(frozen=True)
class Blocks:
    vdd: float
    vth: float
    gate: np.ndarray
    iv_gate: np.ndarray
    iv_drain: np.ndarray
    iv_current: np.ndarray
    charge_volts: np.ndarray
    charge_drain: np.ndarray
    charge_gate: np.ndarray
    cdg_gate: np.ndarray
    cdg: np.ndarray
    bank: tuple
    feed: complex
    output: complex
    output_2f0: float
    transfer: complex
    miller: np.ndarray
    reference: np.ndarray


def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"block-run file {path} does not exist")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path} holds {max(len(lines) - 1, 0)} rows, too few to use")

    header = [word.lower() for word in lines[0].split()]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)} in its header")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise ModelError(f"{path}, line {number}: unreadable row '{line.strip()}'") from None
        if len(row) != len(header) or not all(math.isfinite(value) for value in row):
            raise ModelError(f"{path}, line {number}: unreadable row '{line.strip()}'")
        rows.append(row)
    data = np.array(rows)
    return [data[:, header.index(name.lower())] for name in names]


def read_fields(text, tag, names):
    found = list(spice.tagged_lines(text, tag))
    if len(found) != 1:
        raise ModelError(f"the block-run log holds {len(found)} '{tag}' lines, expected one")
    line, where = found[0]
    fields = {}
    for word in line.split()[1:]:
        name, equals, value = word.partition("=")
        try:
            fields[name] = float(value) if equals else math.nan
        except ValueError:
            fields[name] = math.nan
    if set(fields) != set(names):
        raise ModelError(f"{where}: expected the fields {', '.join(names)}")
    bad = [name for name in names if not math.isfinite(fields[name])]
    if bad:
        raise ModelError(f"{where}: {', '.join(bad)} is not a number")
    return fields


def read_gate(path):
    """Gate voltage at the 65 slice edges of the run's last period."""
    time, gate = read_columns(path, ("time", "v(sw_gate)"))
    if np.any(np.diff(time) <= 0):
        raise ModelError(f"{path}: time does not rise from row to row")
    start = time[-1] - PERIOD
    if time[0] > start:
        raise ModelError(f"{path} spans {time[-1] - time[0]:.3g} s, less than one period")
    edges = start + np.arange(SLICES + 1) * PERIOD / SLICES
    return np.interp(edges, time, gate)


def read_iv(path):
    """Drain current on the grid of gate and drain voltage."""
    drain, gate, source_current = read_columns(path, ("v-sweep", "v(sw_g)", "i(vsw_d)"))
    gate_values = np.unique(gate)
    drain_values = np.unique(drain)
    if len(gate_values) < 2 or len(drain_values) < 3 or len(drain) != len(gate_values) * len(drain_values):
        raise ModelError(f"{path}: the sweep is no full grid of gate and drain voltage")
    current = np.full((len(gate_values), len(drain_values)), np.nan)
    current[np.searchsorted(gate_values, gate), np.searchsorted(drain_values, drain)] = -source_current
    if np.any(np.isnan(current)):
        raise ModelError(f"{path}: the sweep is no full grid of gate and drain voltage")
    return gate_values, drain_values, current


def read_charge(path):
    """Drain and gate charge against drain voltage along the drain ramp, and the
    gate-to-drain capacitance against gate voltage along the gate ramp."""
    time, drain, drain_current, gate_current, gate, held_current = read_columns(
        path, ("time", "v(q_d)", "i(vq_d)", "i(vq_g)", "v(c_g)", "i(vc_d)"))
    ramp = (time >= RAMP_START) & (time <= RAMP_END) & (drain > 0.05)
    if ramp.sum() < 3:
        raise ModelError(f"{path}: the ramp holds too few points")
    steps = np.diff(time)
    drain_charge = np.concatenate([[0], np.cumsum(-0.5 * (drain_current[1:] + drain_current[:-1]) * steps)])
    gate_charge = np.concatenate([[0], np.cumsum(0.5 * (gate_current[1:] + gate_current[:-1]) * steps)])
    start = np.searchsorted(time, RAMP_START)
    drain_charge -= drain_charge[start]
    gate_charge -= gate_charge[start]
    if np.any(np.diff(drain[ramp]) <= 0):
        raise ModelError(f"{path}: the drain does not rise along the ramp")

    gate_ramp = (time >= RAMP_START) & (time <= RAMP_END)
    gate_ramp[np.flatnonzero(gate_ramp)[0]] = False
    if np.any(np.diff(gate[gate_ramp]) <= 0):
        raise ModelError(f"{path}: the gate does not rise along its ramp")
    held_charge = np.concatenate([[0], np.cumsum(0.5 * (held_current[1:] + held_current[:-1]) * steps)])
    cdg = np.gradient(held_charge[gate_ramp], gate[gate_ramp])
    return drain[ramp], drain_charge[ramp], gate_charge[ramp], gate[gate_ramp], cdg


def read_blocks(folder, text, tag, point):
    folder = Path(folder)
    vth = read_fields(text, f"{tag}_vth", ("vth",))["vth"]
    network = read_fields(text, f"{tag}_network", NETWORK_NAMES)
    miller = read_fields(text, f"{tag}_miller", MILLER_NAMES)

    readings = spice.parse_readings(text, f"{tag}_bank", ("re", "im"))
    spice.check_sweep(readings)
    bank = tuple(complex(spice.reading(readings, code, "re"), spice.reading(readings, code, "im"))
                 for code in spice.CODES)

    iv_gate, iv_drain, iv_current = read_iv(folder / f"{tag}_iv.dat")
    charge_volts, charge_drain, charge_gate, cdg_gate, cdg = read_charge(folder / f"{tag}_charge.dat")
    return Blocks(vdd=point.vdd, vth=vth, gate=read_gate(folder / f"{tag}_gate.dat"),
                  iv_gate=iv_gate, iv_drain=iv_drain, iv_current=iv_current,
                  charge_volts=charge_volts, charge_drain=charge_drain, charge_gate=charge_gate,
                  cdg_gate=cdg_gate, cdg=cdg,
                  bank=bank,
                  feed=complex(network["zf_re"], network["zf_im"]),
                  output=complex(network["zo1_re"], network["zo1_im"]),
                  output_2f0=network["zo2_im"],
                  transfer=complex(network["tr_re"], network["tr_im"]),
                  miller=np.array([complex(miller[f"k{n}_re"], miller[f"k{n}_im"])
                                   for n in range(1, HARMONICS + 1)]),
                  reference=np.zeros(HARMONICS, dtype=complex))


def with_driven_gate(blocks, folder, text, tag):
    """Blocks whose gate waveform is the run with the drain driven as the log records."""
    fields = read_fields(text, f"{tag}_reference", REFERENCE_NAMES)
    reference = np.array([complex(fields[f"h{n}_re"], fields[f"h{n}_im"]) for n in range(1, HARMONICS + 1)])
    return replace(blocks, gate=read_gate(Path(folder) / f"{tag}_gate_driven.dat"), reference=reference)


# Network elements from the block runs

@dataclass(frozen=True)
class Network:
    vdd: float
    feed_l: float
    feed_r: float
    out_l: float
    out_c: float
    out_r: float
    transfer_ohm: float
    loss_g: float
    bank_r: float
    bank_c: float
    extra_c: float = 0.0


def series_rc(admittance, what):
    if not admittance:
        raise ModelError(f"{what} is no lossy capacitance: its admittance is zero")
    impedance = 1 / admittance
    if impedance.imag >= 0 or impedance.real < 0:
        raise ModelError(f"{what} is no lossy capacitance: {admittance:.4g} S")
    return impedance.real, -1 / (OMEGA * impedance.imag)


def network(blocks, code, scale=1.0, extra=0.0):
    """The class-E network at code, the bank's switched capacitance scaled by scale and a
    fixed capacitance extra (F, either sign) added on the drain."""
    # Lo and Cb apart from the reactance at f0 and 2 f0: X = w L - 1/(w C)
    x1, x2 = blocks.output.imag, blocks.output_2f0
    reactance_l = (x2 - x1 / 2) / 1.5
    reactance_c = reactance_l - x1
    if reactance_l <= 0 or reactance_c <= 0:
        raise ModelError(f"the output reactances {x1:.4g} and {x2:.4g} ohm fit no series L and C")

    bank_r, bank_c = 0.0, 0.0
    if code:
        bank_r, bank_c = series_rc(blocks.bank[code] - blocks.bank[0], f"the bank step to code {code}")
    return Network(vdd=blocks.vdd,
                   feed_l=blocks.feed.imag / OMEGA,
                   feed_r=blocks.feed.real + BOND_OHM,
                   out_l=reactance_l / OMEGA,
                   out_c=1 / (OMEGA * reactance_c),
                   out_r=blocks.output.real,
                   transfer_ohm=abs(blocks.transfer),
                   loss_g=blocks.bank[0].real,
                   bank_r=bank_r,
                   bank_c=bank_c * scale,
                   extra_c=extra)


def bank_capacitance(blocks):
    """Switched capacitance that each code adds to the drain, the C of the bank's series R and C."""
    return np.array([0.0] + [series_rc(blocks.bank[code] - blocks.bank[0], f"the bank step to code {code}")[1]
                             for code in spice.CODES[1:]])


class Switch:
    """Channel conductance against gate and drain voltage: current over drain voltage."""

    def __init__(self, blocks):
        self.gate = blocks.iv_gate
        self.drain = blocks.iv_drain
        current = blocks.iv_current
        near_zero = np.abs(self.drain) < 1e-6
        with np.errstate(divide="ignore", invalid="ignore"):
            table = current / self.drain
        for index in np.flatnonzero(near_zero):
            if index == 0 or index == len(self.drain) - 1:
                raise ModelError("the drain sweep must hold 0 V inside its range")
            table[:, index] = ((current[:, index + 1] - current[:, index - 1])
                               / (self.drain[index + 1] - self.drain[index - 1]))
        self.table = table

    def conductance(self, gate, drain):
        gate = np.asarray(gate, dtype=float)
        if gate.min() < self.gate[0] or gate.max() > self.gate[-1]:
            raise ModelError(f"the gate swings {gate.min():.3f} to {gate.max():.3f} V, outside the "
                             f"switch table ({self.gate[0]:g} to {self.gate[-1]:g} V)")
        drain = np.clip(drain, self.drain[0], self.drain[-1])
        return bilinear(self.gate, self.drain, self.table, gate, drain)


def bilinear(x_grid, y_grid, table, x, y):
    i = np.clip(np.searchsorted(x_grid, x) - 1, 0, len(x_grid) - 2)
    j = np.clip(np.searchsorted(y_grid, y) - 1, 0, len(y_grid) - 2)
    u = (x - x_grid[i]) / (x_grid[i + 1] - x_grid[i])
    v = (y - y_grid[j]) / (y_grid[j + 1] - y_grid[j])
    return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
            + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def drain_capacitance(blocks, peak):
    """Charge-based capacitance from 0 V to the drain peak: to ground, and the gate's part."""
    if peak <= blocks.charge_volts[0] or peak > blocks.charge_volts[-1]:
        raise ModelError(f"drain peak {peak:.3f} V is outside the charge ramp "
                         f"({blocks.charge_volts[0]:.3f} to {blocks.charge_volts[-1]:.3f} V)")
    total = np.interp(peak, blocks.charge_volts, blocks.charge_drain) / peak
    gate_drain = np.interp(peak, blocks.charge_volts, blocks.charge_gate) / peak
    return total - gate_drain, gate_drain


def gate_drain_capacitance(blocks, gate):
    """Cgd at each gate voltage, the drain near 0 V: it grows with the channel."""
    return np.interp(gate, blocks.cdg_gate, blocks.cdg)


# Periodic steady state

def harmonic(wave, n):
    """Complex amplitude of harmonic n of a wave sampled over one period, end point included."""
    samples = len(wave) - 1
    phase = 2 * math.pi * n * np.arange(samples) / samples
    return 2 / samples * np.sum(wave[:-1] * np.exp(-1j * phase))


def expm(matrices):
    """exp of a stack of square matrices, by scaling and squaring a Taylor series."""
    matrices = np.asarray(matrices, dtype=float)
    norm = np.abs(matrices).sum(axis=-2).max()
    squarings = max(0, math.ceil(math.log2(norm / 0.25))) if norm > 0 else 0
    scaled = matrices / 2.0 ** squarings
    identity = np.broadcast_to(np.eye(matrices.shape[-1]), matrices.shape)
    result = identity.copy()
    term = identity.copy()
    for order in range(1, 19):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def periodic_states(matrices, inputs, period, substeps=SUBSTEPS):
    """States of x' = A_k x + b_k in its periodic steady state, A_k and b_k held over
    slice k, at the start and at substeps points inside every slice."""
    slices, size, _ = matrices.shape
    augmented = np.zeros((slices, size + 1, size + 1))
    augmented[:, :size, :size] = matrices
    augmented[:, :size, size] = inputs
    step = expm(augmented * period / slices / substeps)

    # one-period transition: x(T) = M x(0) + c, and x(T) = x(0)
    transition = np.eye(size + 1)
    for k in range(slices):
        transition = np.linalg.matrix_power(step[k], substeps) @ transition
    start = np.linalg.solve(np.eye(size) - transition[:size, :size], transition[:size, size])

    states = np.empty((slices * substeps + 1, size + 1))
    states[0] = np.append(start, 1.0)
    for k in range(slices):
        for j in range(substeps):
            index = k * substeps + j
            states[index + 1] = step[k] @ states[index]
    return states[:, :size]


FEED, DRAIN, OUT_I, OUT_V, LOSS_V, BANK_V = range(6)


def network_matrices(net, conductance, gate_slope, c_ground, c_gd):
    """A and b of every slice, for the states i(Lf), v(drain), i(Lo), v(Cb), and the
    voltages on the loss block and on the bank's switched capacitance."""
    size = 6 if net.bank_c else 5
    slices = len(conductance)
    a = np.zeros((slices, size, size))
    b = np.zeros((slices, size))
    c_drain = c_ground + c_gd + net.extra_c
    if np.min(c_drain) <= 0:
        raise ModelError(f"the drain capacitance falls to {np.min(c_drain) * 1e15:.1f} fF with "
                         f"{net.extra_c * 1e15:+.1f} fF added")

    # Lf di/dt = vdd - v - Rf i
    a[:, FEED, FEED] = -net.feed_r / net.feed_l
    a[:, FEED, DRAIN] = -1 / net.feed_l
    b[:, FEED] = net.vdd / net.feed_l

    # (Cg + Cgd) dv/dt = i(Lf) - i(Lo) - g v - i(loss) - i(bank) + Cgd dvg/dt
    a[:, DRAIN, FEED] = 1 / c_drain
    a[:, DRAIN, OUT_I] = -1 / c_drain
    a[:, DRAIN, DRAIN] = -(conductance + net.loss_g) / c_drain
    a[:, DRAIN, LOSS_V] = net.loss_g / c_drain
    b[:, DRAIN] = c_gd * gate_slope / c_drain

    # Lo di/dt = v - Ro i - v(Cb)
    a[:, OUT_I, DRAIN] = 1 / net.out_l
    a[:, OUT_I, OUT_I] = -net.out_r / net.out_l
    a[:, OUT_I, OUT_V] = -1 / net.out_l
    a[:, OUT_V, OUT_I] = 1 / net.out_c

    # loss block: C dv/dt = G (v - v(block))
    a[:, LOSS_V, DRAIN] = net.loss_g / LOSS_BLOCK_F
    a[:, LOSS_V, LOSS_V] = -net.loss_g / LOSS_BLOCK_F

    if net.bank_c:
        a[:, DRAIN, DRAIN] -= 1 / (net.bank_r * c_drain)
        a[:, DRAIN, BANK_V] = 1 / (net.bank_r * c_drain)
        a[:, BANK_V, DRAIN] = 1 / (net.bank_r * net.bank_c)
        a[:, BANK_V, BANK_V] = -1 / (net.bank_r * net.bank_c)
    return a, b


@dataclass(frozen=True)
class Solution:
    pout_mw: float
    pdc_mw: float
    de_pct: float
    von: float
    vpeak: float
    time: np.ndarray
    drain: np.ndarray
    gate: np.ndarray
    passes: int

    @property
    def pout_dbm(self):
        return 10 * math.log10(self.pout_mw)

    def drain_harmonics(self):
        """Mean and the first harmonics of the drain, phases from the period's start."""
        harmonics = np.array([harmonic(self.drain, n) for n in range(1, HARMONICS + 1)])
        return self.drain[:-1].mean(), harmonics


def gate_response(blocks, drain):
    """The gate's change, at the 65 slice edges, for the drain's harmonics away from those
    that the gate run's drain was given."""
    edges = 2 * math.pi * np.arange(SLICES + 1) / SLICES
    response = np.zeros(SLICES + 1)
    for n, k in enumerate(blocks.miller, 1):
        change = harmonic(drain, n) - blocks.reference[n - 1]
        response += np.real(k * change * np.exp(1j * n * edges))
    return response


def solve(blocks, net, switch=None):
    switch = switch or Switch(blocks)
    step = PERIOD / SLICES

    # Each pass moves the gate by its response to the last pass's drain.
    gate = blocks.gate.copy()
    drain_mid = np.full(SLICES, blocks.vdd)
    peak = min(2.5 * blocks.vdd, blocks.charge_volts[-1])
    for passes in range(1, ITERATIONS + 1):
        gate_mid = (gate[1:] + gate[:-1]) / 2
        gate_slope = np.diff(gate) / step
        c_ground, _ = drain_capacitance(blocks, peak)
        c_gd = gate_drain_capacitance(blocks, gate_mid)
        a, b = network_matrices(net, switch.conductance(gate_mid, drain_mid), gate_slope, c_ground, c_gd)
        states = periodic_states(a, b, PERIOD)
        drain = states[:, DRAIN]
        new_mid = drain[:-1].reshape(SLICES, SUBSTEPS).mean(axis=1)
        new_gate = blocks.gate + gate_response(blocks, drain)
        change = max(np.max(np.abs(new_mid - drain_mid)), np.max(np.abs(new_gate - gate)))
        drain_mid += DAMPING * (new_mid - drain_mid)
        gate += DAMPING * (new_gate - gate)
        peak = min(max(drain.max(), blocks.charge_volts[0] * 1.01), blocks.charge_volts[-1])
        if change < TOLERANCE_V:
            break
    else:
        raise ModelError(f"the steady state still moves {change * 1000:.2f} mV after {ITERATIONS} passes")
    if drain.min() < switch.drain[0] or drain.max() > switch.drain[-1]:
        raise ModelError(f"the drain swings {drain.min():.3f} to {drain.max():.3f} V, outside the "
                         f"switch table")

    samples = SLICES * SUBSTEPS
    time = np.arange(samples + 1) * PERIOD / samples
    pout = 0.5 * abs(harmonic(states[:, OUT_I], 1)) ** 2 * net.transfer_ohm ** 2 / R_LOAD
    pdc = net.vdd * states[:-1, FEED].mean()
    if pout <= 0 or pdc <= 0:
        raise ModelError(f"output {pout:.4g} W from {pdc:.4g} W of supply is no amplifier")

    return Solution(pout_mw=1000 * pout, pdc_mw=1000 * pdc, de_pct=100 * pout / pdc,
                    von=turn_on_voltage(time, drain, gate, blocks.vth),
                    vpeak=drain.max(), time=time, drain=drain,
                    gate=np.interp(time, np.arange(SLICES + 1) * step, gate), passes=passes)


def turn_on_voltage(time, drain, gate_edges, vth):
    """Drain voltage where the gate last rises through the switch threshold."""
    edges = np.arange(SLICES + 1) * PERIOD / SLICES
    rising = np.flatnonzero((gate_edges[:-1] < vth) & (gate_edges[1:] >= vth))
    if not len(rising):
        raise ModelError(f"the gate never rises through the threshold {vth:.3f} V")
    k = rising[-1]
    crossing = edges[k] + (vth - gate_edges[k]) / (gate_edges[k + 1] - gate_edges[k]) * (edges[1] - edges[0])
    return float(np.interp(crossing, time, drain))


# Codes, spread and yield

def code_table(blocks, scales=(1.0,), extra=0.0):
    """Drain efficiency and turn-on voltage at every code and switched-capacitance scale."""
    switch = Switch(blocks)
    de = np.empty((len(spice.CODES), len(scales)))
    von = np.empty_like(de)
    for code in spice.CODES:
        for index, scale in enumerate(scales):
            if code == 0 and index:
                de[0, index], von[0, index] = de[0, 0], von[0, 0]
                continue
            solution = solve(blocks, network(blocks, code, scale, extra), switch)
            de[code, index], von[code, index] = solution.de_pct, solution.von
    return de, von


def unit_groups():
    """Unit indices of the bits: bit 0 has unit 0, bit 3 units 7 to 14."""
    groups, first = [], 0
    for bit in range(4):
        groups.append(list(range(first, first + 2 ** bit)))
        first += 2 ** bit
    return groups


def die_scales(rng, dies):
    """Scale of the switched capacitance at every code, for each die."""
    global_scale = 1 + rng.normal(0.0, MIM_GLOBAL_SIGMA, dies)
    local_sigma = MIM_LOCAL_SIGMA / math.sqrt(UNIT_AREA_UM2)
    units = global_scale[:, None] * (1 + rng.normal(0.0, local_sigma, (dies, 15)))

    scales = np.ones((dies, len(spice.CODES)))
    groups = unit_groups()
    for code in spice.CODES[1:]:
        members = [unit for bit in range(4) if code >> bit & 1 for unit in groups[bit]]
        scales[:, code] = units[:, members].mean(axis=1)
    return scales


def die_efficiencies(production_de, scales=SCALES, dies=DIES, seed=SEED):
    """Capacitance scale and production efficiency at every code, for each modelled die."""
    spread = die_scales(np.random.default_rng(seed), dies)
    if spread.min() < scales[0] or spread.max() > scales[-1]:
        raise ModelError(f"a die's capacitance scale {spread.min():.3f} to {spread.max():.3f} "
                         f"leaves the table ({scales[0]:g} to {scales[-1]:g})")
    efficiency = np.array([[np.interp(die[code], scales, production_de[code]) for code in spice.CODES]
                           for die in spread])
    return spread, efficiency


def trim_yield(production_de, corner_von, scales=SCALES, dies=DIES, seed=SEED):
    """Share of dies whose turn-on voltage at the corner stays within the window, each
    trimmed on the production table and its code held."""
    spread, efficiencies = die_efficiencies(production_de, scales, dies, seed)
    inside = 0
    codes = []
    for die, efficiency in zip(spread, efficiencies):
        code = trim.pick_code(efficiency)
        von = np.interp(die[code], scales, corner_von[code])
        inside += abs(von) <= ZVS_WINDOW_V
        codes.append(code)
    return 100.0 * inside / dies, np.bincount(codes, minlength=len(spice.CODES))


def optimum_spread(production_de, capacitance, scales=SCALES, dies=DIES, seed=SEED):
    """One sigma of the dies' optimum over the capacitor spread, in codes and in farads of the
    nominal bank. The optimum is the vertex that the pick rounds."""
    _, efficiencies = die_efficiencies(production_de, scales, dies, seed)
    vertices = np.array([trim.fit_vertex(efficiency) for efficiency in efficiencies], dtype=float)
    if np.any(np.isnan(vertices)):
        raise ModelError("a modelled die's efficiency has no peak over the codes")
    optimum_c = np.interp(vertices, spice.CODES, capacitance)
    return float(np.std(vertices)), float(np.std(optimum_c))


# Reach of the bank

def bank_reach(capacitance, code):
    """Drain capacitance (F) that the bank can take up from code: how much less than designed
    (the codes above) and how much more (the codes below)."""
    capacitance = np.asarray(capacitance, dtype=float)
    if capacitance.shape != (len(spice.CODES),) or not np.all(np.isfinite(capacitance)):
        raise ModelError(f"the bank needs a finite capacitance at each of the {len(spice.CODES)} codes")
    if np.any(np.diff(capacitance) <= 0):
        raise ModelError("the bank's capacitance does not rise with the code")
    if code not in spice.CODES:
        raise ModelError(f"code {code} is not a code of the bank")
    return capacitance[-1] - capacitance[code], capacitance[code] - capacitance[0]


def held_loss(efficiency, held):
    """Points of efficiency that a die loses at the held code against its own pick, and that pick."""
    efficiency = np.asarray(efficiency, dtype=float)
    if efficiency.shape != (len(spice.CODES),):
        raise ModelError(f"the held loss needs an efficiency at each of the {len(spice.CODES)} codes")
    if held not in spice.CODES:
        raise ModelError(f"code {held} is not a code of the bank")
    own = trim.pick_code(efficiency)
    return float(efficiency[own] - efficiency[held]), own


def reach_figures(blocks, code, capacitance):
    """The bank's reach from code, given the bank's capacitance at each code (bank_capacitance),
    and the efficiency that a die moved by it loses with code held."""
    low, high = bank_reach(capacitance, code)
    figures = {"reach_low_ff": 1e15 * low, "reach_high_ff": 1e15 * high}
    for side, extra in (("low", -low), ("high", high)):
        de, _ = code_table(blocks, extra=extra)
        loss, own = held_loss(de[:, 0], code)
        figures[f"code_{side}"] = own
        figures[f"held_loss_{side}_pp"] = loss
    return figures


# Characterisation

def nominal_code(blocks):
    de, _ = code_table(blocks)
    return trim.pick_code(de[:, 0])


def driven_gates(folder, text, held, gate_text):
    return {tag: with_driven_gate(blocks, folder, gate_text, tag) for tag, blocks in held.items()}


def characterise(workdir, header, netlist, init, points):
    """Blocks at each point, the gate run's drain driven as the model draws it at the code
    that the production set picks with the drain held."""
    text = run_blocks(workdir, header, netlist, init, points)
    held = {tag: read_blocks(workdir, text, tag, point) for tag, point in points.items()}
    code = nominal_code(held["production"])

    drives = {}
    for tag, point in points.items():
        mean, harmonics = solve(held[tag], network(held[tag], code)).drain_harmonics()
        drives[tag] = (point, harmonics, mean)
    gate_text = run_gates(workdir, header, netlist, init, drives)
    return driven_gates(workdir, text, held, gate_text)


def load(folder, points):
    """Blocks from a folder of earlier runs: blocks.log, gates.log and their files."""
    folder = Path(folder)
    texts = []
    for name in ("blocks.log", "gates.log"):
        if not (folder / name).is_file():
            raise ModelError(f"block-run log {folder / name} does not exist")
        texts.append((folder / name).read_text(errors="replace"))
    held = {tag: read_blocks(folder, texts[0], tag, point) for tag, point in points.items()}
    return driven_gates(folder, texts[0], held, texts[1])


# Bench

def chain_run(setup, corner, code):
    workdir, bench, init, measure = setup
    text = spice.run_ngspice(trim.point_deck(bench, corner, [code], measure), workdir, "chain", init,
                             *spice.run_temps(corner, spice.stepped_analyses(measure)))
    readings = spice.parse_readings(text, "point", trim.POINT_NAMES)
    return {name: spice.reading(readings, code, name) for name in trim.POINT_NAMES}


def command_bench(arguments):
    corner = spice.corner_point(arguments)
    points = {"production": spice.PRODUCTION, "corner": corner}
    setup = None
    if arguments.blocks:
        blocks = load(arguments.blocks, points)
    else:
        setup = spice.prepare(arguments, trim.POINT_NAMES)
        workdir, bench, init, _ = setup
        blocks = characterise(workdir, bench.header, bench.netlist, init, points)
    production, at_corner = blocks["production"], blocks["corner"]

    production_de, _ = code_table(production, SCALES)
    corner_de, corner_von = code_table(at_corner, SCALES)
    nominal = int(np.argmin(np.abs(SCALES - 1)))
    code = trim.pick_code(production_de[:, nominal])
    model = solve(at_corner, network(at_corner, code))
    yield_pct, codes = trim_yield(production_de, corner_von)
    capacitance = bank_capacitance(production)
    spread_codes, spread_c = optimum_spread(production_de, capacitance)

    figures = {"code_model": code,
               "de_model_pct": model.de_pct,
               "pout_model_dbm": model.pout_dbm,
               "von_model": model.von,
               "vpeak_model": model.vpeak,
               "yield_pct": yield_pct,
               **reach_figures(production, code, capacitance),
               "spread_codes": spread_codes,
               "spread_ff": 1e15 * spread_c}
    if setup:
        chain = chain_run(setup, corner, code)
        figures.update({"de_chain_pct": chain["de_pct"],
                        "pout_chain_dbm": chain["pout_dbm"],
                        "von_chain": chain["von_signed"],
                        "vpeak_chain": chain["vpeak"],
                        "de_error_pp": abs(model.de_pct - chain["de_pct"]),
                        "von_error_v": abs(model.von - chain["von_signed"])})

    print("model at the corner, nominal capacitors: code, drain efficiency %, turn-on voltage V")
    for number in spice.CODES:
        print(f"  code {number:2d}: {corner_de[number, nominal]:7.3f} {corner_von[number, nominal]:+7.3f}")
    print("bank's switched capacitance at the production point, fF: "
          + " ".join(f"{value * 1e15:.1f}" for value in capacitance))
    print("codes the production trim gives the modelled dies: "
          + " ".join(f"{number}:{count}" for number, count in enumerate(codes) if count))
    return figures


def parser():
    parser = argparse.ArgumentParser(prog="python3 -m deltae.model",
                                     description="Output-stage model of deltae against the chain.")
    parser.add_argument("command", choices=("bench",),
                        help="bench: block runs at the production point and the corner, the model, "
                             "its trim yield and one chain run at the model's code")
    spice.add_run_arguments(parser)
    parser.add_argument("--blocks", help="read the block runs from this folder (blocks.log, gates.log "
                                         "and their .dat files) and skip the chain run")
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        figures = command_bench(arguments)
    except (spice.SpiceError, OSError) as error:
        print(f"deltae.model {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    trim.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
