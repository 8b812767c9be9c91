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


@pytest.mark.parametrize("extra", [0.0, 150e-15, -150e-15])
def test_gate_sine_through_cgd_gives_the_phasor_solution(extra):
    amplitude = 0.5
    edges = np.arange(model.SLICES + 1) / model.SLICES
    blocks = linear_blocks(1.0 + amplitude * np.sin(2 * math.pi * edges), vth=1.1)
    net = model.network(blocks, 5, extra=extra)
    solution = model.solve(blocks, net)

    def series(*parts):
        return 1 / sum(parts)

    admittance = (G_SWITCH + 1j * OMEGA * (C_TOTAL + extra) + 1 / (FEED + model.BOND_OHM)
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


def test_extra_capacitance_cannot_take_the_drain_below_zero():
    edges = np.arange(model.SLICES + 1) / model.SLICES
    blocks = linear_blocks(1.0 + 0.5 * np.sin(2 * math.pi * edges), vth=1.1)
    with pytest.raises(ModelError, match="drain capacitance falls to"):
        model.solve(blocks, model.network(blocks, 5, extra=-1.1 * C_TOTAL))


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


def made_up_efficiency(capacitance, optimum, width=100e-15):
    """Production table whose efficiency at each code and scale depends only on the switched
    capacitance, peaking where it equals optimum."""
    switched = capacitance[:, None] * model.SCALES[None, :]
    return 40 - ((switched - optimum) / width) ** 2


def test_capacitor_spread_moves_the_optimum_by_the_mim_sigma():
    step = 35e-15
    capacitance = step * np.arange(16)
    spread_codes, spread_c = model.optimum_spread(made_up_efficiency(capacitance, 7.5 * step), capacitance)
    # a die whose units are all s times larger peaks at 7.5 / s
    assert spread_codes == pytest.approx(7.5 * model.MIM_GLOBAL_SIGMA, rel=0.08)
    assert spread_c == pytest.approx(spread_codes * step, rel=1e-6)

    low_codes, _ = model.optimum_spread(made_up_efficiency(capacitance, 2.5 * step), capacitance)
    assert low_codes == pytest.approx(spread_codes / 3, rel=0.1)


# Reach of the bank

def stepped_blocks(capacitance, series_r=6.0):
    """Linear blocks whose bank adds the given capacitance at each code through series_r."""
    blocks = linear_blocks(1.0 + 0.5 * np.sin(2 * math.pi * np.arange(model.SLICES + 1) / model.SLICES),
                           vth=1.1)
    bank = tuple(complex(LOSS_G, 0.0) + (1 / complex(series_r, -1 / (OMEGA * value)) if value else 0)
                 for value in capacitance)
    return model.replace(blocks, bank=bank)


def test_bank_capacitance_comes_back_from_its_admittance():
    capacitance = 30e-15 * np.arange(16) + 2e-15 * (np.arange(16) >= 8)
    assert model.bank_capacitance(stepped_blocks(capacitance)) == pytest.approx(capacitance, rel=1e-9)


def test_bank_capacitance_refuses_a_step_that_is_no_capacitance():
    blocks = stepped_blocks(30e-15 * np.arange(16))
    bank = list(blocks.bank)
    bank[4] = bank[0] + 1 / complex(6.0, 300.0)
    with pytest.raises(ModelError, match="bank step to code 4 is no lossy capacitance"):
        model.bank_capacitance(model.replace(blocks, bank=tuple(bank)))
    bank[4] = bank[0]
    with pytest.raises(ModelError, match="bank step to code 4 is no lossy capacitance"):
        model.bank_capacitance(model.replace(blocks, bank=tuple(bank)))


@pytest.mark.parametrize("code, low, high", [(7, 8 * 35e-15, 7 * 35e-15), (2, 13 * 35e-15, 2 * 35e-15),
                                             (12, 3 * 35e-15, 12 * 35e-15)])
def test_reach_of_a_bank_of_known_steps(code, low, high):
    capacitance = 35e-15 * np.arange(16)
    assert model.bank_reach(capacitance, code) == pytest.approx((low, high), rel=1e-12)


def test_reach_follows_an_uneven_step():
    capacitance = 30e-15 * np.arange(16)
    capacitance[8:] += 15e-15
    low, high = model.bank_reach(capacitance, 8)
    assert (low, high) == pytest.approx((210e-15, 255e-15), rel=1e-12)
    assert low + high == pytest.approx(capacitance[-1], rel=1e-12)


@pytest.mark.parametrize("capacitance, code, message", [
    (35e-15 * np.arange(15), 7, "each of the 16 codes"),
    (np.where(np.arange(16) == 9, np.nan, 35e-15 * np.arange(16)), 7, "finite capacitance"),
    (35e-15 * np.minimum(np.arange(16), 10), 7, "does not rise"),
    (35e-15 * np.arange(16), 16, "code 16 is not a code"),
])
def test_reach_refuses_a_bank_it_cannot_read(capacitance, code, message):
    with pytest.raises(ModelError, match=message):
        model.bank_reach(capacitance, code)


@pytest.mark.parametrize("peak, held, loss", [(9, 5, 4.0), (2, 6, 4.0), (9, 9, 0.0), (2, 0, 1.0)])
def test_held_loss_on_a_parabola(peak, held, loss):
    efficiency = 40 - (np.arange(16) - peak) ** 2 / 4
    assert model.held_loss(efficiency, held) == (pytest.approx(loss, abs=1e-12), peak)


def test_held_loss_of_a_die_whose_optimum_left_the_bank():
    rising = 30 + np.arange(16) / 2
    assert model.held_loss(rising, 7) == (pytest.approx(4.0, abs=1e-12), 15)
    assert model.held_loss(rising[::-1], 7) == (pytest.approx(3.5, abs=1e-12), 0)


def test_held_loss_refuses_a_missing_or_broken_efficiency():
    with pytest.raises(ModelError, match="each of the 16 codes"):
        model.held_loss(np.full(15, 40.0), 3)
    with pytest.raises(ModelError, match="not a code"):
        model.held_loss(np.full(16, 40.0), -1)
    with pytest.raises(spice.SpiceError, match="not finite"):
        model.held_loss(np.where(np.arange(16) == 3, np.nan, 40.0), 3)


def test_reach_figures_move_the_die_by_the_reach():
    capacitance = 35e-15 * np.arange(16)
    blocks = stepped_blocks(capacitance)
    figures = model.reach_figures(blocks, 6, model.bank_capacitance(blocks))
    assert figures["reach_low_ff"] == pytest.approx(9 * 35, rel=1e-9)
    assert figures["reach_high_ff"] == pytest.approx(6 * 35, rel=1e-9)
    for side, extra in (("low", -9 * 35e-15), ("high", 6 * 35e-15)):
        de, _ = model.code_table(blocks, extra=extra)
        assert figures[f"held_loss_{side}_pp"] == pytest.approx(de[figures[f"code_{side}"], 0] - de[6, 0])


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


def chain_table_text(efficiency):
    """Chain readings of a die whose estimate equals its efficiency (law_linear.csv, 0.8 V, 5 mA)."""
    return "".join(f"table code={code} det_v={value / 250:.8g} ivdd_ma=5 de_pct={value:.8g} "
                   f"von_signed=+1.2 bank_loss_pct=1.0 pout_dbm=4.0\n"
                   for code, value in enumerate(efficiency))


@pytest.mark.parametrize("peak, more, less, loss_more, loss_less", [
    (5, 150, 300, "loses 6.25 points of drain efficiency against code 0",
     "outside the table. At the table's edge, 150.0 fF less, it loses 6.25 points"),
    (10, 300, 150, "outside the table. At the table's edge, 150.0 fF more, it loses 6.25 points",
     "loses 6.25 points of drain efficiency against code 15"),
])
def test_code_table_reads_the_reach_off_the_table(peak, more, less, loss_more, loss_less):
    from deltae import code_table
    from test_trim import CASES

    codes = np.arange(16)
    efficiency = 40 - (codes - peak) ** 2 / 4
    modelled = (efficiency, np.full(16, 1.25))
    text = code_table.table(chain_table_text(efficiency), CASES / "law_linear.csv", modelled, 30e-15 * codes)
    prose = " ".join(text.split())
    assert f"takes up {more:.1f} fF more drain capacitance than extracted" in prose
    assert f"and {less:.1f} fF less (code 15 less code {peak})" in prose
    assert "These count bank capacitance." in prose
    assert "trimmed to the end code" not in prose
    held_more = prose.split("fF more keeps")[1].split("fF less keeps")[0]
    assert held_more.startswith(f" code {peak}, ") and loss_more in held_more
    assert loss_less in prose.split("fF less keeps")[1]

    rows = [line for line in text.splitlines() if line.startswith("  ")]
    assert [float(row.split()[-1]) for row in rows] == pytest.approx(30 * codes)
    rules = [line for line in text.splitlines() if line.startswith("====  ")]
    assert len(rules) == 3 and all(len(rule) == len(rules[0]) for rule in rules)


def test_code_table_interpolates_between_codes():
    from deltae import code_table

    capacitance = 30e-15 * np.arange(16)
    efficiency = 40 - np.abs(np.arange(16) - 4.0)
    # 45 fF more at code 4 runs at 165 fF, halfway between codes 5 and 6
    assert code_table.held_loss(efficiency, capacitance, 4, 45e-15) == pytest.approx(1.5)
    assert code_table.held_loss(efficiency, capacitance, 4, -45e-15) == pytest.approx(1.5)
    assert code_table.held_loss(efficiency, capacitance, 4, -121e-15) is None
    assert code_table.held_loss(efficiency, capacitance, 4, 331e-15) is None


def test_code_table_refuses_a_bank_column_that_misses_a_code():
    from deltae import code_table
    from test_trim import CASES

    efficiency = 40 - (np.arange(16) - 7) ** 2 / 4
    with pytest.raises(ModelError, match="each of the 16 codes"):
        code_table.table(chain_table_text(efficiency), CASES / "law_linear.csv", None, 30e-15 * np.arange(15))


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
