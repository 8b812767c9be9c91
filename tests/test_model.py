import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from deltae import model, spice  # noqa: E402
from deltae.model import ModelError  # noqa: E402

OMEGA = model.OMEGA


# Periodic steady state

def square_wave_rc(tau, volts=1.0):
    """RC low-pass driven by a 0/V square wave, high for the first half period."""
    slices = model.SLICES
    matrices = np.full((slices, 1, 1), -1 / tau)
    drive = np.where(np.arange(slices) < slices // 2, volts, 0.0)
    return model.periodic_states(matrices, (drive / tau)[:, None], model.PERIOD)


@pytest.mark.parametrize("tau", [model.PERIOD / 5, model.PERIOD, 3 * model.PERIOD])
def test_square_wave_rc_matches_its_known_solution(tau):
    states = square_wave_rc(tau)[:, 0]
    decay = math.exp(-model.PERIOD / (2 * tau))
    low = decay / (1 + decay)
    high = 1 / (1 + decay)
    half = len(states) // 2

    assert states[0] == pytest.approx(low, rel=1e-9)
    assert states[half] == pytest.approx(high, rel=1e-9)
    assert states[-1] == pytest.approx(low, rel=1e-9)

    # inside the high half: v = 1 + (low - 1) exp(-t/tau)
    time = np.arange(half + 1) * model.PERIOD / (len(states) - 1)
    assert states[:half + 1] == pytest.approx(1 + (low - 1) * np.exp(-time / tau), rel=1e-9)


def test_square_wave_rc_scales_with_the_drive():
    tau = model.PERIOD / 2
    assert square_wave_rc(tau, 2.0) == pytest.approx(2 * square_wave_rc(tau, 1.0), rel=1e-12)
    assert square_wave_rc(tau, -1.0) == pytest.approx(-square_wave_rc(tau, 1.0), rel=1e-12)


def test_expm_of_a_rotation():
    angle = 2.7
    rotation = model.expm(np.array([[[0.0, -angle], [angle, 0.0]]]))[0]
    expected = np.array([[math.cos(angle), -math.sin(angle)], [math.sin(angle), math.cos(angle)]])
    assert rotation == pytest.approx(expected, abs=1e-12)


# The whole network on blocks of known linear parts

C_TOTAL = 500e-15
C_GD = 100e-15
G_SWITCH = 0.02
FEED = complex(10.0, OMEGA * 7.5e-9)
OUT_L, OUT_C, OUT_R = 4.2e-9, 10e-12, 56.0
LOSS_G = 0.5e-3
BANK_STEP = 1 / complex(6.0, -1 / (OMEGA * 0.5e-12))


def linear_blocks(gate, vth=1.0):
    """Blocks of a linear switch and linear capacitances, the gate given at the 65 edges."""
    iv_gate = np.linspace(-2.0, 3.0, 6)
    iv_drain = np.linspace(-1.0, 4.0, 11)
    volts = np.linspace(0.1, 3.3, 33)
    output = complex(OUT_R, OMEGA * OUT_L - 1 / (OMEGA * OUT_C))
    output_2f0 = 2 * OMEGA * OUT_L - 1 / (2 * OMEGA * OUT_C)
    bank = tuple(complex(LOSS_G, 0.0) + (BANK_STEP if code else 0) for code in spice.CODES)
    return model.Blocks(vdd=0.8, vth=vth, gate=np.asarray(gate, dtype=float),
                        iv_gate=iv_gate, iv_drain=iv_drain,
                        iv_current=G_SWITCH * np.tile(iv_drain, (len(iv_gate), 1)),
                        charge_volts=volts, charge_drain=C_TOTAL * volts, charge_gate=C_GD * volts,
                        cdg_gate=np.array([-2.0, 3.0]), cdg=np.array([C_GD, C_GD]),
                        bank=bank, feed=FEED, output=output, output_2f0=output_2f0,
                        transfer=complex(40.0, 0.0),
                        miller=np.zeros(model.HARMONICS, dtype=complex),
                        reference=np.zeros(model.HARMONICS, dtype=complex))


def test_network_parts_come_back_from_the_blocks():
    net = model.network(linear_blocks(np.zeros(model.SLICES + 1)), 5)
    assert net.out_l == pytest.approx(OUT_L, rel=1e-9)
    assert net.out_c == pytest.approx(OUT_C, rel=1e-9)
    assert net.out_r == pytest.approx(OUT_R, rel=1e-12)
    assert net.feed_l == pytest.approx(7.5e-9, rel=1e-12)
    assert net.feed_r == pytest.approx(10.0 + model.BOND_OHM, rel=1e-12)
    assert net.bank_r == pytest.approx(6.0, rel=1e-9)
    assert net.bank_c == pytest.approx(0.5e-12, rel=1e-9)
    assert model.network(linear_blocks(np.zeros(model.SLICES + 1)), 5, 1.1).bank_c == \
        pytest.approx(0.55e-12, rel=1e-9)


def test_gate_held_still_gives_the_dc_divider():
    # a nanovolt ripple only gives the gate a threshold crossing
    edges = np.arange(model.SLICES + 1) / model.SLICES
    blocks = linear_blocks(1.0 + 1e-9 * np.sin(2 * math.pi * edges))
    solution = model.solve(blocks, model.network(blocks, 5))
    feed_r = FEED.real + model.BOND_OHM
    expected = 0.8 * (1 / G_SWITCH) / (feed_r + 1 / G_SWITCH)
    assert solution.drain == pytest.approx(expected, rel=1e-9)
    assert solution.pdc_mw == pytest.approx(1000 * 0.8 ** 2 / (feed_r + 1 / G_SWITCH), rel=1e-9)


def test_gate_sine_through_cgd_gives_the_phasor_solution():
    amplitude = 0.5
    edges = np.arange(model.SLICES + 1) / model.SLICES
    blocks = linear_blocks(1.0 + amplitude * np.sin(2 * math.pi * edges), vth=1.1)
    net = model.network(blocks, 5)
    solution = model.solve(blocks, net)

    def series(*parts):
        return 1 / sum(parts)

    admittance = (G_SWITCH + 1j * OMEGA * C_TOTAL + 1 / (FEED + model.BOND_OHM)
                  + series(OUT_R, 1j * OMEGA * OUT_L, 1 / (1j * OMEGA * OUT_C))
                  + series(1 / LOSS_G, 1 / (1j * OMEGA * model.LOSS_BLOCK_F))
                  + BANK_STEP)
    # the gate phasor of A sin(wt) is -j A
    expected = 1j * OMEGA * C_GD * (-1j * amplitude) / admittance

    samples = len(solution.drain) - 1
    phase = 2 * math.pi * np.arange(samples) / samples
    fundamental = 2 / samples * np.sum(solution.drain[:-1] * np.exp(-1j * phase))
    assert abs(fundamental) == pytest.approx(abs(expected), rel=2e-3)
    assert np.angle(fundamental / expected) == pytest.approx(0.0, abs=2e-3)

    out = expected * series(OUT_R, 1j * OMEGA * OUT_L, 1 / (1j * OMEGA * OUT_C))
    assert solution.pout_mw == pytest.approx(1000 * 0.5 * abs(out) ** 2 * 40.0 ** 2 / 50, rel=5e-3)


def test_gate_moves_with_the_drain_away_from_its_reference():
    blocks = linear_blocks(np.zeros(model.SLICES + 1))
    miller = np.zeros(model.HARMONICS, dtype=complex)
    miller[1] = 0.2
    reference = np.zeros(model.HARMONICS, dtype=complex)
    reference[1] = 0.5
    blocks = model.replace(blocks, miller=miller, reference=reference)

    samples = model.SLICES * model.SUBSTEPS
    phase = 2 * math.pi * np.arange(samples + 1) / samples
    edges = 2 * math.pi * np.arange(model.SLICES + 1) / model.SLICES
    assert model.gate_response(blocks, 0.7 + 0.5 * np.cos(2 * phase)) == pytest.approx(0, abs=1e-12)
    assert model.gate_response(blocks, 0.7 + 1.5 * np.cos(2 * phase)) == \
        pytest.approx(0.2 * 1.0 * np.cos(2 * edges), abs=1e-12)


def test_turn_on_voltage_is_read_where_the_gate_rises_through_threshold():
    edges = np.arange(model.SLICES + 1) / model.SLICES
    gate = np.sin(2 * math.pi * edges)
    time = edges * model.PERIOD
    drain = 2 * edges
    # sin rises through 0.5 at a twelfth of the period
    assert model.turn_on_voltage(time, drain, gate, 0.5) == pytest.approx(2 / 12, rel=2e-3)
    with pytest.raises(ModelError, match="never rises through"):
        model.turn_on_voltage(time, drain, gate, 1.5)


# Yield

def test_unit_groups_follow_the_binary_bits():
    assert [len(group) for group in model.unit_groups()] == [1, 2, 4, 8]
    assert sorted(unit for group in model.unit_groups() for unit in group) == list(range(15))


def test_yield_counts_dies_within_the_window():
    scales = model.SCALES
    production_de = np.array([[40 - (code - 6) ** 2 for _ in scales] for code in spice.CODES], dtype=float)
    inside = np.zeros((16, len(scales)))
    outside = np.full((16, len(scales)), 0.5)
    assert model.trim_yield(production_de, inside, dies=50)[0] == 100
    assert model.trim_yield(production_de, outside, dies=50)[0] == 0
    _, codes = model.trim_yield(production_de, inside, dies=50)
    assert codes[6] == 50


# Block-run files

def write_block_files(folder, tag="production"):
    folder.mkdir(parents=True, exist_ok=True)
    time = 63.5e-9 + np.arange(300) * 2e-12
    rows = [" time v(sw_gate)"] + [f" {t:.10e} {0.6 + 0.9 * math.sin(2 * math.pi * model.F0 * t):.10e}"
                                     for t in time]
    (folder / f"{tag}_gate.dat").write_text("\n".join(rows) + "\n")

    rows = [" v-sweep v(sw_g) i(Vsw_d)"]
    for gate in (-1.0, 0.0, 1.0, 2.0):
        for drain in (-0.5, 0.0, 0.5, 1.0, 3.5):
            rows.append(f" {drain:.4e} {gate:.4e} {-0.01 * max(gate, 0) * drain:.6e}")
    (folder / f"{tag}_iv.dat").write_text("\n".join(rows) + "\n")

    rows = [" time v(q_d) i(Vq_d) i(Vq_g) v(c_g) i(Vc_d)"]
    for t in np.arange(0, 0.35e-9, 1e-12):
        ramp = min(max((t - 0.1e-9) / 0.2e-9, 0), 1)
        rising = 0.1e-9 <= t <= 0.3e-9
        rows.append(f" {t:.6e} {3.3 * ramp:.6e} {-5e-13 * 3.3 / 0.2e-9 if rising else 0:.6e} "
                    f"{1e-13 * 3.3 / 0.2e-9 if rising else 0:.6e} {-1 + 3.4 * ramp:.6e} "
                    f"{3e-13 * 3.4 / 0.2e-9 if rising else 0:.6e}")
    (folder / f"{tag}_charge.dat").write_text("\n".join(rows) + "\n")

    lines = [f"{tag}_vth vth=0.61",
             f"{tag}_network zo1_re=56 zo1_im=58 zo2_im=126 tr_re=49 tr_im=-2.6 zf_re=11.5 zf_im=115",
             f"{tag}_miller " + " ".join(f"{name}=0.1" for name in model.MILLER_NAMES)]
    lines += [f"{tag}_bank code={code} re={0.00045 + 3e-5 * code} im={0.009 + 5.5e-4 * code}"
              for code in spice.CODES]
    log = folder / "blocks.log"
    log.write_text((log.read_text() if log.is_file() else "") + "\n".join(lines) + "\n")

    (folder / f"{tag}_gate_driven.dat").write_text((folder / f"{tag}_gate.dat").read_text())
    line = f"{tag}_reference " + " ".join(f"{name}=0.2" for name in model.REFERENCE_NAMES)
    log = folder / "gates.log"
    log.write_text((log.read_text() if log.is_file() else "") + line + "\n")
    return folder


def read(folder):
    return model.read_blocks(folder, (folder / "blocks.log").read_text(), "production", spice.PRODUCTION)


def test_block_files_are_read(tmp_path):
    blocks = read(write_block_files(tmp_path))
    assert len(blocks.gate) == model.SLICES + 1
    assert blocks.gate.max() == pytest.approx(1.5, abs=0.01)
    assert model.drain_capacitance(blocks, 2.0) == pytest.approx((4e-13, 1e-13), rel=0.01)
    assert blocks.iv_current.shape == (4, 5)
    assert blocks.bank[3] == complex(0.00054, 0.01065)
    assert model.gate_drain_capacitance(blocks, np.array([0.0, 1.0])) == pytest.approx(3e-13, rel=0.01)


def test_driven_gate_runs_are_read(tmp_path):
    folder = write_block_files(tmp_path)
    blocks = model.load(folder, {"production": spice.PRODUCTION})["production"]
    assert blocks.reference == pytest.approx(np.full(model.HARMONICS, 0.2 + 0.2j))
    (folder / "gates.log").unlink()
    with pytest.raises(ModelError, match="gates.log does not exist"):
        model.load(folder, {"production": spice.PRODUCTION})


def test_missing_block_file_stops_the_model(tmp_path):
    folder = write_block_files(tmp_path)
    (folder / "production_iv.dat").unlink()
    with pytest.raises(ModelError, match="production_iv.dat does not exist"):
        read(folder)


@pytest.mark.parametrize("name, garble, message", [
    ("production_gate.dat", lambda text: text.replace("e-08", "e-0x", 1), "unreadable row"),
    ("production_charge.dat", lambda text: text.replace("i(Vq_g)", "i(Vq_x)"), "no column i\\(vq_g\\)"),
    ("production_iv.dat", lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "no full grid"),
    ("production_gate.dat", lambda text: "\n".join(text.splitlines()[:100]) + "\n", "less than one period"),
    ("blocks.log", lambda text: text.replace("vth=0.61", "vth="), "vth is not a number"),
    ("blocks.log", lambda text: text.replace("code=7 ", "code=8 "), "read twice"),
    ("blocks.log", lambda text: text.replace("production_network", "production_net"), "0 'production_network'"),
])
def test_garbled_block_file_stops_the_model(tmp_path, name, garble, message):
    folder = write_block_files(tmp_path)
    path = folder / name
    path.write_text(garble(path.read_text()))
    with pytest.raises(spice.SpiceError, match=message):
        read(folder)


def test_bench_command_reports_a_garbled_file_and_fails(tmp_path, capsys):
    folder = write_block_files(tmp_path / "blocks")
    write_block_files(folder, "corner")
    (folder / "corner_charge.dat").write_text(" time v(q_d)\n 0 nan\n 1 2\n 2 3\n")
    status = model.main(["bench", "--blocks", str(folder), "--vdd", "0.8", "--vdrv", "1.2", "--temp", "27"])
    assert status == 1
    assert "error:" in capsys.readouterr().err


def test_code_table_sets_the_model_beside_the_chain():
    from deltae import code_table
    from test_trim import CASES, table_text

    efficiency = 40 - (np.arange(16) - 5.0) ** 2 / 10
    text = code_table.table(table_text(1.2), CASES / "law_linear.csv", (efficiency, np.full(16, 1.25)))
    assert "The model's best code is 5." in text
    rows = [line for line in text.splitlines() if line.startswith("  ")]
    assert rows[5].split()[-2:] == ["40.000", "+1.250"]
    rules = [line for line in text.splitlines() if line.startswith("====  ")]
    assert len(rules) == 3 and all(len(rule) == len(rules[0]) for rule in rules)
