import math
import re

from kulta import echo


def test_every_brace_of_the_source_stands_in_parentheses():
    print("checking that each parameter brace of the echo source is parenthesized")
    line = echo.source()
    braces = re.findall(r"(.)(\{[^}]*\})(.)", line)
    assert len(braces) == 6
    for before, _, after in braces:
        assert (before, after) == ("(", ")")


def test_source_uses_the_shape_constants():
    print("checking the rise and fall times written into the echo source")
    line = echo.source()
    assert line.startswith("becho inn inp i = ")
    assert f"/ {echo.RISE * 1e9:g}n" in line
    assert f"/ {echo.FALL * 1e9:g}n" in line
    assert f"echo_start+{(echo.RISE + echo.FALL) * 1e9:g}n" in line


def test_shape_peaks_at_one_between_rise_and_fall():
    print("checking the unit echo at its start, peak and end")
    assert echo.shape(0.0) == 0.0
    assert math.isclose(echo.shape(echo.RISE), 1.0)
    assert math.isclose(echo.shape(echo.RISE / 2), 0.5)
    assert echo.shape(echo.RISE + echo.FALL) == 0.0
