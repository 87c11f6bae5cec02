import pytest

from uluquad import args


def test_good_arguments():
    assert args.main(["--freq", "20e6", "--corner", "ss", "--temp", "-40"]) == 0
    assert args.main(["--freq", "12e6", "--corner", "tt", "--temp", ""]) == 0


@pytest.mark.parametrize(
    "argv, message",
    [
        (["--freq", "5e6", "--corner", "tt"], "outside the IF range"),
        (["--freq", "twenty", "--corner", "tt"], "not a number"),
        (["--freq", "20e6", "--corner", "nokit"], "is not one of"),
        (["--freq", "20e6", "--corner", "tt", "--temp", "125"], "outside the range"),
    ],
)
def test_bad_arguments(argv, message):
    with pytest.raises(SystemExit, match=message):
        args.main(argv)


def test_point_holds_the_corner(capsys):
    assert args.main(["--freq", "20e6", "--corner", "ss", "--point"]) == 0
    assert capsys.readouterr().out.split() == ["--at", "temp=-40", "--at", "vdd=1.71", "--at", "vddd=1.71"]
    assert args.main(["--freq", "20e6", "--corner", "ff", "--temp", "27", "--point"]) == 0
    assert capsys.readouterr().out.split() == ["--at", "temp=27", "--at", "vdd=1.89", "--at", "vddd=1.89"]
