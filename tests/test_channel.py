import importlib.util
import pathlib

import numpy as np
import pytest
import skrf

from petrel import channel, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches" / "channel.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def small_ladder(path, to_a1, to_a2, to_ground, first_line=channel.FIRST_LINE, extra=""):
    path.write_text(f"""{first_line}
.subckt channel3 a1_in v_in a2_in a1_out v_out a2_out
Cground_v_0 v_in 0 {to_ground}
Ccouple_a1v_0 a1_in v_in {to_a1}
Ccouple_va2_1 v_1 a2_1 {to_a2}
Rv_1 v_in v_1 1
Rv_2 v_1 v_out 1
{extra}
.ends channel3
.subckt channel1 in out
Rwire_1 in out 1
.ends channel1
""")
    return path


# line constants and reference

def test_line_constants():
    assert channel.characteristic_impedance() == pytest.approx(50, abs=1)
    assert channel.delay() == pytest.approx(30e-12, abs=0.5e-12)


def test_loss_at_target():
    s21 = channel.victim_network([channel.TARGET_FREQUENCY]).s[0, 1, 0]
    assert channel.loss_db(s21) == pytest.approx(3.0, abs=0.05)


def test_loss_rises_with_frequency():
    loss = channel.loss_db(channel.victim_network([1e6, 1e9, 6e9, 24e9]).s[:, 1, 0])
    assert np.all(np.diff(loss) > 0)

    # a 24 ohm series wire between 50 ohm ports at low frequency
    assert loss[0] == pytest.approx(-20 * np.log10(100 / 124), abs=0.02)


def test_reciprocity():
    network = channel.reference_network([1e8, 6e9, 24e9])
    assert np.max(np.abs(network.s[:, 4, 1] - network.s[:, 1, 4])) < 1e-9
    assert np.max(np.abs(network.s - network.s.transpose(0, 2, 1))) < 1e-9


def test_symmetry_of_aggressors():
    network = channel.reference_network([6e9])
    assert network.s[0, 0, 1] == pytest.approx(network.s[0, 2, 1], abs=1e-9)
    assert network.s[0, 3, 1] == pytest.approx(network.s[0, 5, 1], abs=1e-9)


def test_single_line_matches_scikit_rf_line():
    frequency = skrf.Frequency(0.1, 24, 25, unit="GHz")
    skin = channel.skin_coefficient()
    impedance = channel.series_impedance(frequency.f, skin, 1)[:, 0, 0]
    admittance = channel.shunt_admittance(frequency.f, 1)[:, 0, 0]
    media = skrf.media.DefinedGammaZ0(frequency, z0_port=50, z0=np.sqrt(impedance / admittance),
                                      gamma=np.sqrt(impedance * admittance))
    expected = media.line(channel.LENGTH, unit="m")
    ours = channel.reference_network(frequency.f, conductors=1)
    assert np.max(np.abs(ours.s - expected.s)) < 1e-9


# ladder branches

def test_skin_branches_follow_skin():
    frequency = np.logspace(9, np.log10(24e9), 50)
    target = channel.skin_impedance(frequency, channel.skin_coefficient())
    fitted = channel.ladder_impedance(frequency)
    assert np.max(np.abs(fitted - target) / np.abs(target)) < 0.06


def test_dielectric_branches_follow_loss_tangent():
    frequency = np.logspace(9, np.log10(24e9), 50)
    omega = 2 * np.pi * frequency
    admittance = channel.ladder_admittance(frequency)
    assert np.all(np.abs(admittance.real / (omega * channel.LOSS_TANGENT) - 1) < 0.25)
    assert np.all(np.abs(admittance.imag / omega - 1) < 0.02)


# written ladder

def test_written_ladder_matches_committed(tmp_path):
    written = tmp_path / "channel.spice"
    channel.write_ladder(written)
    assert written.read_bytes() == channel.LADDER_PATH.read_bytes()


def test_coupling_share_read_back(tmp_path):
    written = tmp_path / "channel.spice"
    channel.write_ladder(written)
    ladder = channel.read_ladder(written)
    for share in channel.coupling_shares(ladder):
        assert share == pytest.approx(0.15, abs=1e-9)


def test_section_count(tmp_path):
    ladder = channel.read_ladder(channel.LADDER_PATH)
    inductors = [name for name, *_ in ladder["channel3"]["elements"] if name.startswith("Lv_")]
    couplings = [name for name, *_ in ladder["channel3"]["elements"] if name.startswith("K")]
    assert len(inductors) >= 40
    assert len(couplings) == 2 * len(inductors)


def test_unequal_coupling_both_orders(tmp_path):
    first = channel.coupling_shares(channel.read_ladder(small_ladder(tmp_path / "a", 1, 2, 7)))
    second = channel.coupling_shares(channel.read_ladder(small_ladder(tmp_path / "b", 2, 1, 7)))
    assert first == pytest.approx((0.1, 0.2))
    assert second == pytest.approx((0.2, 0.1))


def test_missing_ladder(tmp_path):
    with pytest.raises(channel.ChannelError, match="missing"):
        channel.read_ladder(tmp_path / "none.spice")


def test_garbled_ladder(tmp_path):
    with pytest.raises(channel.ChannelError, match="first line"):
        channel.read_ladder(small_ladder(tmp_path / "a", 1, 1, 7, first_line="* hand edited"))
    with pytest.raises(channel.ChannelError, match="bad value"):
        channel.read_ladder(small_ladder(tmp_path / "b", 1, 1, "7f"))
    with pytest.raises(channel.ChannelError, match="cannot read"):
        channel.read_ladder(small_ladder(tmp_path / "c", 1, 1, 7, extra="Rbroken v_1"))
    truncated = tmp_path / "d"
    truncated.write_text("\n".join(channel.LADDER_PATH.read_text().splitlines()[:500]) + "\n")
    with pytest.raises(channel.ChannelError, match="channel1"):
        channel.read_ladder(truncated)


def test_no_coupling_fails(tmp_path):
    with pytest.raises(channel.ChannelError, match="coupling"):
        channel.coupling_shares(channel.read_ladder(small_ladder(tmp_path / "a", 0, 1, 7)))


def test_no_reserved_node_names():
    for _, first, second, _ in channel.read_ladder()["channel3"]["elements"]:
        assert "eq" not in (first, second)


# ac reader and pulse reference

def test_complex_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1e9 0.5 -0.5\n 2e9 0.25 0.0\n")
    frequency, (value,) = channel.read_complex(good, 1)
    assert frequency[1] == 2e9
    assert value[0] == 0.5 - 0.5j
    with pytest.raises(spice.SimulationError, match="columns"):
        channel.read_complex(good, 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e9 nothing here\n")
    with pytest.raises(spice.SimulationError, match="garbled"):
        channel.read_complex(garbled, 1)
    with pytest.raises(spice.SimulationError, match="missing"):
        channel.read_complex(tmp_path / "none.txt", 1)


def test_reference_pulse_area_and_arrival():
    bench = load_bench()
    time = np.arange(0, bench.WINDOW, bench.STEP)
    far = bench.reference_pulse(time)
    dc = channel.victim_network([0.0]).s[0, 1, 0].real

    # half the source pulse's area arrives, scaled by the DC transmission
    assert np.sum(far) * bench.STEP == pytest.approx(dc * bench.BIT / 2, rel=0.01)
    peak = time[np.argmax(far)]
    assert bench.START + channel.delay() < peak < bench.START + channel.delay() + bench.BIT


def test_ladder_ac_loss(tmp_path):
    ac = channel.ladder_ac(tmp_path)
    assert channel.loss_db(ac["s21_target"]) == pytest.approx(3.0, abs=0.1)
    low = channel.victim_network(ac["frequency"][:1]).s[0, 1, 0]
    assert abs(ac["s21"][0]) == pytest.approx(abs(low), rel=0.01)


def test_strobe_ladder_ac(tmp_path):
    deck = f"""strobe ladder ac
.include {channel.LADDER_PATH}
Vsource source 0 dc 0 ac 1
Rsource source in 50
Rload out 0 50
Xwire in out channel1
.control
ac lin 24 1g 24g
wrdata strobe.txt v(out)
.endc
.end
"""
    spice.run(deck, tmp_path, name="strobe_ac")
    frequency, (far,) = channel.read_complex(tmp_path / "strobe.txt", 1)
    expected = channel.reference_network(frequency, conductors=1).s[:, 1, 0]
    assert np.max(np.abs(channel.loss_db(2 * far) - channel.loss_db(expected))) < 0.2


# decks against the decks that the bench and the ladder generator built as strings

from test_tx_bench import expanded, reference, statements  # noqa: E402


def test_pulse_deck_equals_the_built_deck(tmp_path):
    load_bench().write_deck("channel_pulse", tmp_path / "new")
    assert statements(expanded(tmp_path / "new" / "channel_pulse.cir")) == reference("channel_pulse", tmp_path)


def test_ac_deck_equals_the_generators_deck(tmp_path):
    load_bench().write_deck("channel_ac", tmp_path / "new")
    built = tmp_path / "built.sp"
    built.write_text(channel.ac_deck(channel.LADDER_PATH))
    found = statements(expanded(tmp_path / "new" / "channel_ac.cir"))
    assert found == statements(expanded(built))
    assert len(found[0]) > 3000


def test_pulse_deck_follows_the_bench_constants():
    bench = load_bench()
    deck = (ROOT / "benches" / "channel_pulse.cir").read_text().splitlines()
    assert ".include source.inc" in deck and not any(line.startswith("Vsource") for line in deck)
    assert bench.source_line() == ("Vsource source 0 pwl(0.000000e+00 0 2.000000e-11 0 3.875000e-11 1 "
                                   "1.033333e-10 1 1.220833e-10 0)\n")
    assert f".tran {bench.STEP:g} {bench.COMPARED:g} 0 {bench.STEP:g}" in deck
    assert f"ac lin 1 {channel.TARGET_FREQUENCY:g} {channel.TARGET_FREQUENCY:g}" in (
        ROOT / "benches" / "channel_ac.cir").read_text().splitlines()


def test_write_only_writes_both_decks_and_runs_nothing(tmp_path):
    assert load_bench().main(["--write-only", "--out", str(tmp_path)]) == 0
    names = sorted(path.name for path in tmp_path.iterdir())
    assert names == [".spiceinit", "channel_ac.cir", "channel_pulse.cir", "ladder.inc", "source.inc"]
    assert (tmp_path / "ladder.inc").read_text() == f".include {channel.LADDER_PATH.resolve()}\n"
