import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import noise_post  # noqa: E402
from noise_post import NoiseSummaryError, contributions, read_summary  # noqa: E402

CASES = os.path.join(HERE, "cases")
M1 = "xchan.xinput.xm1"
M2 = "xchan.xinput.xm2"
RLOAD = "xchan.xinput.xrload_p1"
RFLEX = "rflex_p"


def case(name):
    return os.path.join(CASES, name)


def ranked(name):
    devices, generators, total = contributions(read_summary(case(name)))
    order = [device for device, _ in sorted(devices.items(), key=lambda item: -abs(item[1]))]
    return order, devices, generators, total


def run_post(tmp_path, monkeypatch, name):
    if name is not None:
        shutil.copy(case(name), tmp_path / "noise_10meg.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return noise_post.main()


def test_order_and_sums_of_known_contributors():
    order, devices, generators, total = ranked("noise_summary_good.dat")
    assert order == [M2, M1, RFLEX, RLOAD]
    assert devices[M2] == pytest.approx(6e-16, rel=1e-9)
    assert devices[M1] == pytest.approx(4e-16, rel=1e-9)
    # body and head of one resistor make one device
    assert devices[RLOAD] == pytest.approx(1.5e-16, rel=1e-9)
    assert total == pytest.approx(1.35e-15, rel=1e-9)
    assert not [power for power in generators.values() if power < 0]


def test_order_follows_the_values_not_the_names():
    order, _, _, _ = ranked("noise_summary_swapped.dat")
    assert order == [M1, M2, RFLEX, RLOAD]


def test_row_at_ten_megahertz_is_read():
    summary = read_summary(case("noise_summary_good.dat"))
    assert summary["onoise_spectrum"] == pytest.approx(1.35e-15, rel=1e-9)


def test_negative_generators_are_counted(tmp_path, monkeypatch, capsys):
    _, devices, generators, _ = ranked("noise_summary_negative.dat")
    assert devices["xchan.xservo.xmsw_read"] == pytest.approx(-1e-19, rel=1e-6)
    # a negative generator inside a positive device sum still counts
    assert devices["xchan.xservo.xmsw_pcas"] == pytest.approx(1e-19, rel=1e-6)
    assert sorted(name for name, power in generators.items() if power < 0) == [
        "onoise.m.xchan.xservo.xmsw_pcas.msky130_fd_pr__nfet_g5v0d10v5.id",
        "onoise.m.xchan.xservo.xmsw_read.msky130_fd_pr__nfet_g5v0d10v5.id",
    ]

    assert run_post(tmp_path, monkeypatch, "noise_summary_negative.dat") == 0
    out = capsys.readouterr().out
    assert "noise_negative_count = 2" in out
    assert out.index(M2) < out.index(M1)


def test_clean_summary_counts_none(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, "noise_summary_good.dat") == 0
    out = capsys.readouterr().out
    assert "noise_negative_count = 0" in out
    assert "44.444 %" in out


@pytest.mark.parametrize("name", [
    "noise_summary_garbled.dat",
    "noise_summary_nan.dat",
    "noise_summary_unsquared.dat",
    "noise_summary_no_10meg.dat",
])
def test_bad_summary_raises(name):
    with pytest.raises(NoiseSummaryError):
        contributions(read_summary(case(name)))


@pytest.mark.parametrize("name", [None, "noise_summary_garbled.dat", "noise_summary_unsquared.dat"])
def test_bad_summary_fails_the_run(tmp_path, monkeypatch, capsys, name):
    assert run_post(tmp_path, monkeypatch, name) == 1
    out = capsys.readouterr().out
    assert out.startswith("noise summary failed")
    assert "noise_negative_count" not in out


def test_summary_without_contributors_fails(tmp_path):
    path = tmp_path / "noise_10meg.dat"
    path.write_text("frequency frequency inoise_spectrum onoise_spectrum\n1e7 1e7 1e-18 1e-15\n")
    with pytest.raises(NoiseSummaryError, match="pts_per_summary"):
        contributions(read_summary(str(path)))


def test_pnp_generators_add_to_their_device_once():
    order, devices, generators, total = ranked("noise_summary_pnp.dat")
    assert order == [M1, "xchan.xmid.xcore.xq2"]
    assert devices["xchan.xmid.xcore.xq2"] == pytest.approx(2e-16, rel=1e-9)
    assert total == pytest.approx(6e-16, rel=1e-9)
    assert generators["onoise_q.xchan.xmid.xcore.xq2.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ic"] == pytest.approx(1e-16)
