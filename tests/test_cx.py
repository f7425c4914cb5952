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


@pytest.mark.parametrize("mode, c_x, ratio, solved, c_x_solved", [
    ("ff", "19.1235", "0.09561753", "0.1", "20"),
    ("pf", "1.91235", "9.561753", "10", "2"),
])
def test_command_prints_both_solutions_harmonic_first(mode, c_x, ratio, solved, c_x_solved):
    # the picofarad mode reads the same counts as 2 pF, in pF
    result = run("--n-fwd", "98", "--n-rev", "153", "--d-set", "12", "--c-o", "200f", "--mode", mode)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == [f"c_x_{mode}", "ratio", "ratio_two_mode", f"c_x_two_mode_{mode}"]
    assert f"c_x_{mode} = {c_x}\n" in result.stdout
    assert f"ratio = {ratio}\n" in result.stdout
    assert f"ratio_two_mode = {solved}\n" in result.stdout
    assert f"c_x_two_mode_{mode} = {c_x_solved}\n" in result.stdout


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


# ----------------------------------------------------------------------
# Picofarad mode
# ----------------------------------------------------------------------

def test_picofarad_known_answer():
    # K*2*D*C_O/(N_f + N_r) = 100*4*200 fF/40 = 2 pF
    assert cx.c_x(19, 21, 2, 200e-15, "pf") == pytest.approx(2e-12, rel=1e-12)
    assert cx.c_x(21, 19, 2, 200e-15, "pf") == pytest.approx(2e-12, rel=1e-12)
    assert cx.c_x(19, 21, 2, 200e-15, "pf") == pytest.approx(100 * cx.c_x(19, 21, 2, 200e-15))


def test_picofarad_two_mode_applies_k_alike():
    # the counts of test_two_mode_known_answer read as 2 pF; the harmonic
    # mean stays 4.4 % low
    assert cx.c_x_two_mode(98, 153, 12, 200e-15, "pf") == pytest.approx(2e-12, rel=1e-12)
    assert cx.c_x_two_mode(153, 98, 12, 200e-15, "pf") == pytest.approx(2e-12, rel=1e-12)
    assert cx.c_x(98, 153, 12, 200e-15, "pf") == pytest.approx(1.91235e-12, rel=1e-5)


def test_command_at_20_pf():
    # at 20 pF a C_X packet equals a C_O packet, so N equals D
    result = run("--n-fwd", "30000", "--n-rev", "30000", "--d-set", "30000", "--mode", "pf")
    assert result.returncode == 0, result.stderr
    assert "c_x_pf = 20\n" in result.stdout


def test_femtofarad_mode_named_is_the_default():
    arguments = ("--n-fwd", "19", "--n-rev", "21", "--d-set", "2")
    assert run(*arguments, "--mode", "ff").stdout == run(*arguments).stdout


@pytest.mark.parametrize("mode", ["nf", "PF", "", "100"])
def test_unknown_mode_fails(mode):
    result = run("--n-fwd", "19", "--n-rev", "21", "--d-set", "2", "--mode", mode)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("arguments", [
    ("--n-fwd", "0", "--n-rev", "21", "--d-set", "2"),
    ("--n-fwd", "19", "--n-rev", "x21", "--d-set", "2"),
    ("--n-fwd", "19", "--n-rev", "21", "--d-set", "32768"),
    ("--n-fwd", "19", "--n-rev", "21", "--d-set", "2", "--c-o", "1e-20"),
])
def test_bad_input_fails_in_picofarad_mode(arguments):
    result = run(*arguments, "--mode", "pf")
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""


def test_missing_argument_fails_in_picofarad_mode():
    result = run("--n-rev", "21", "--d-set", "2", "--mode", "pf")
    assert result.returncode != 0
    assert "--n-fwd" in result.stderr
