"""The pedestal bench's figures and the shares of its sigma, from inputs whose answers are known."""

import math

import numpy as np
import pytest

from tables import figures, write
from meas import post
from meas.signals import MeasureError
from sweeps import shares


def op_file(folder, injected, current):
    write(folder / f"pedestal_{injected:g}.txt", {"vdd": np.array([1.8]), "injected": np.array([injected]),
                                                  "iif": np.array([current]), "vif": np.array([0.71])})


def test_zero_signal_error_and_gain(tmp_path, capsys):
    op_file(tmp_path, 0.0, -12e-9)
    op_file(tmp_path, 55e-9, -12e-9 + 0.6 * 55e-9)
    post.pedestal(str(tmp_path))
    found = figures(capsys.readouterr().out)
    assert found["pedestal_na"] == [pytest.approx(-12.0, rel=1e-6)]
    assert found["gain"] == [pytest.approx(0.6, rel=1e-6)]


def test_the_points_count_in_either_order():
    assert post.pedestal_error([(55e-9, 40e-9), (0.0, 7e-9)]) == pytest.approx((7e-9, 33 / 55), rel=1e-9)
    assert post.pedestal_error([(0.0, 7e-9), (55e-9, 40e-9)]) == pytest.approx((7e-9, 33 / 55), rel=1e-9)


def test_a_dead_path_fails():
    with pytest.raises(MeasureError, match="does not work"):
        post.pedestal_error([(0.0, 5e-9), (55e-9, 5e-9)])
    with pytest.raises(MeasureError, match="does not work"):
        post.pedestal_error([(0.0, 0.0), (55e-9, 2.2 * 55e-9)])


def test_missing_points_fail(tmp_path):
    with pytest.raises(MeasureError, match="zero-signal point"):
        post.pedestal_error([(0.0, 1e-9)])
    with pytest.raises(MeasureError, match="no operating point at zero"):
        post.pedestal_error([(10e-9, 1e-9), (55e-9, 30e-9)])
    with pytest.raises(MeasureError, match="same injected"):
        post.pedestal_error([(0.0, 1e-9), (0.0, 2e-9)])
    with pytest.raises(MeasureError):
        post.pedestal(str(tmp_path))


def test_a_garbled_file_fails(tmp_path):
    (tmp_path / "pedestal_0.txt").write_text(" vdd injected iif vif\n 1.8 0 nan 0.7\n")
    op_file(tmp_path, 55e-9, 33e-9)
    with pytest.raises(MeasureError):
        post.pedestal(str(tmp_path))


def test_sigma_of_each_kind_of_device():
    assert shares.sigma("pfet_01v8", 400, 1) == pytest.approx(5.856 / 20, rel=1e-9)
    assert shares.sigma("res_high_po", 10, 8) == pytest.approx(2.06 / math.sqrt(80), rel=1e-9)
    factor = (0.008 * 8 / 20 + 0.992) * (0.035 * 7 / 12 + 0.965) * (0.001 * 56 / 240 + 0.999)
    assert shares.sigma("nfet_01v8", 12, 20) == pytest.approx(3.356 / math.sqrt(240) * factor, rel=1e-9)
    with pytest.raises(shares.SharesError):
        shares.sigma("nokit_fet", 1, 1)
    with pytest.raises(shares.SharesError):
        shares.sigma("pfet_01v8", 0, 1)


NETLISTS = {
    "squarer": ".subckt squarer VDD VSS INP INN IB ISQ IREF\nXM1 s1 gp cs1 VDD sky130_fd_pr__pfet_01v8 L=1 W=400 nf=20\n"
               "+ ad=1 as=1\nXRS1 VDD cs1 VSS sky130_fd_pr__res_high_po W=10 L=8 mult=1 m=1\n.ends\n",
    "lpf": ".subckt lpf VDD VSS ISQ IREF IF ISQF\nXMR1 sr1 IREF VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=12 nf=1\n.ends\n",
}


def changes_file(folder, lines):
    (folder / "shares.txt").write_text("base -1.7E-09\n" + "".join(line + "\n" for line in lines))
    return folder / "shares.txt"


def test_shares_scale_each_change_by_its_sigma(tmp_path):
    path = changes_file(tmp_path, ["m.xsq.xm1.msky130_fd_pr__pfet_01v8 vth 5.8E-08",
                                   "m.xlpf.xmr1.msky130_fd_pr__nfet_01v8 vth -3.5E-08",
                                   "r.xsq.xrs1.rbody r -4.8E-09"])
    geometry = {cell: shares.read_geometry(text) for cell, text in NETLISTS.items()}
    rows = shares.shares(shares.read_changes(str(path)), geometry)
    assert [row[1] for row in rows] == ["M1", "MR1", "RS1"]
    assert rows[0][-1] == pytest.approx(58 * 5.856 / 20, rel=1e-6)
    assert rows[1][-1] == pytest.approx(35 * shares.sigma("nfet_01v8", 12, 20), rel=1e-6)
    assert rows[2][-1] == pytest.approx(4.8 * 2.06 / math.sqrt(80), rel=1e-6)


def test_shares_refuse_what_they_cannot_read(tmp_path):
    geometry = {cell: shares.read_geometry(text) for cell, text in NETLISTS.items()}
    with pytest.raises(shares.SharesError, match="no base line"):
        (tmp_path / "shares.txt").write_text("m.xsq.xm1.msky130_fd_pr__pfet_01v8 vth 1E-9\n")
        shares.read_changes(str(tmp_path / "shares.txt"))
    with pytest.raises(shares.SharesError, match="not a device line"):
        shares.read_changes(str(changes_file(tmp_path, ["garbage"])))
    with pytest.raises(shares.SharesError, match="not a number"):
        shares.read_changes(str(changes_file(tmp_path, ["m.xsq.xm1.msky130_fd_pr__pfet_01v8 vth x1"])))
    with pytest.raises(shares.SharesError, match="not in the lpf netlist"):
        shares.shares(shares.read_changes(str(changes_file(tmp_path, ["m.xlpf.xmq9.msky130_fd_pr__nfet_01v8 vth 1E-9"]))), geometry)
    with pytest.raises(shares.SharesError, match="a r change"):
        shares.shares([("m.xsq.xm1.msky130_fd_pr__pfet_01v8", "r", 1e-9)], geometry)
    with pytest.raises(shares.SharesError, match="cannot read"):
        shares.read_changes(str(tmp_path / "none.txt"))
