import subprocess
import sys

import pytest

from dacite import cx

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "dacite.cx", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_known_answer():
    # D = 2, N_f = 19, N_r = 21, C_O = 200 fF: 2*2*200/40 = 20 fF
    assert cx.c_x(19, 21, 2, 200e-15) == pytest.approx(20e-15, rel=1e-12)


def test_harmonic_not_arithmetic_mean():
    # forward 10 fF (N = 40), reverse 20 fF (N = 20): 2*2*200/60 = 13.33 fF,
    # where the mean of the two estimates would give 15 fF
    assert cx.c_x(40, 20, 2, 200e-15) == pytest.approx(13.333e-15, rel=1e-4)


def test_modes_swapped_give_the_same_answer():
    assert cx.c_x(30, 10, 4, 200e-15) == cx.c_x(10, 30, 4, 200e-15)


def test_command_prints_c_x():
    result = run("--n-fwd", "19", "--n-rev", "21", "--d-set", "2", "--c-o", "200f")
    assert result.returncode == 0, result.stderr
    assert "c_x_ff = 20\n" in result.stdout


def test_two_mode_known_answer():
    # C_X/C_O = 0.1 with a charge of 0.02*Q_O common to every coupling
    # gives N_f = 98 and N_r = 153 for D = 12; the harmonic mean is 4.4 % low
    assert cx.c_x_two_mode(98, 153, 12, 200e-15) == pytest.approx(20e-15, rel=1e-12)
    assert cx.c_x(98, 153, 12, 200e-15) == pytest.approx(19.1235e-15, rel=1e-5)


def test_two_mode_32_ac_at_2_ff():
    # 2 fF against 200 fF with 32 aC: the harmonic mean is 0.64 % low
    d_set = 300
    n_fwd = round(d_set * (1 - 8e-4) / (0.01 + 8e-4))
    n_rev = round(d_set * (1 + 8e-4) / (0.01 - 8e-4))
    assert (cx.c_x(n_fwd, n_rev, d_set, 200e-15) / 2e-15 - 1) * 100 == pytest.approx(-0.64, abs=0.01)
    assert cx.c_x_two_mode(n_fwd, n_rev, d_set, 200e-15) == pytest.approx(2e-15, rel=1e-4)


def test_two_mode_with_modes_swapped():
    assert cx.c_x_two_mode(153, 98, 12, 200e-15) == pytest.approx(20e-15, rel=1e-12)


def test_command_prints_both_solutions_harmonic_first():
    result = run("--n-fwd", "98", "--n-rev", "153", "--d-set", "12", "--c-o", "200f")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["c_x_ff", "ratio", "ratio_two_mode", "c_x_two_mode_ff"]
    assert "c_x_ff = 19.1235\n" in result.stdout
    assert "ratio_two_mode = 0.1\n" in result.stdout
    assert "c_x_two_mode_ff = 20\n" in result.stdout


def test_command_takes_c_o_in_farads():
    result = run("--n-fwd", "100", "--n-rev", "100", "--d-set", "10", "--c-o", "2e-13")
    assert result.returncode == 0, result.stderr
    assert "c_x_ff = 20\n" in result.stdout


@pytest.mark.parametrize("arguments", [
    ("--n-fwd", "0", "--n-rev", "21", "--d-set", "2"),
    ("--n-fwd", "19", "--n-rev", "-3", "--d-set", "2"),
    ("--n-fwd", "19", "--n-rev", "21", "--d-set", "0"),
    ("--n-fwd", "19.5", "--n-rev", "21", "--d-set", "2"),
    ("--n-fwd", "40000", "--n-rev", "21", "--d-set", "2"),
    ("--n-fwd", "19", "--n-rev", "32768", "--d-set", "2"),
    ("--n-fwd", "19", "--n-rev", "nan", "--d-set", "2"),
    ("--n-fwd", "", "--n-rev", "21", "--d-set", "2"),
    ("--n-fwd", "19", "--n-rev", "21", "--d-set", "2", "--c-o", "big"),
    ("--n-fwd", "19", "--n-rev", "21", "--d-set", "2", "--c-o", "-200f"),
])
def test_bad_input_fails(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""


def test_missing_argument_fails():
    result = run("--n-fwd", "19", "--d-set", "2")
    assert result.returncode != 0
    assert "--n-rev" in result.stderr
