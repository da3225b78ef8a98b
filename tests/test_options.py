"""Every whole-macro deck holds one .options line, and the macro's retries differ from its first setting."""
import re
from pathlib import Path

import pytest

from passram import macro
from passram.pattern import MACRO_PARTS

ROOT = Path(__file__).resolve().parents[1]


def whole_macro_decks():
    decks = []
    for path in sorted((ROOT / "benches").glob("*.sp")):
        text = path.read_text()
        if path.name != "fixture.sp" and re.search(r"(benches/fixture|netlist/macro)\.sp", text):
            decks.append(path)
    return decks


def options_lines(text):
    """The .options lines of a deck and of the files it includes from benches/."""
    lines = []
    for line in text.splitlines():
        if re.match(r"\.options?\s", line, re.IGNORECASE):
            lines.append(line)
        include = re.match(r"\.include\s+\$ROOT/(benches/\S+)", line) or re.match(rf"\.include\s+{ROOT}/(benches/\S+)", line)
        if include and (ROOT / include.group(1)).is_file():
            lines += options_lines((ROOT / include.group(1)).read_text())
    return lines


def test_the_whole_macro_decks_are_found():
    names = {path.name for path in whole_macro_decks()}
    assert {"macro.sp", "access.sp", "power.sp", "powerup.sp", "macro_short.sp"} <= names


@pytest.mark.parametrize("deck", whole_macro_decks(), ids=lambda path: path.name)
def test_a_plain_deck_has_one_options_line(deck):
    assert len(options_lines(deck.read_text())) == 1


@pytest.mark.parametrize("part", list(MACRO_PARTS))
def test_every_part_deck_and_retry_has_one_options_line(part):
    deck = macro.part_deck(part, "/run/header.spice", "/run/cells.spice")
    assert options_lines(deck) == [macro.options_line(deck)]
    for _, options in macro.RETRY_OPTIONS:
        retry = macro.retry_deck(deck, options)
        assert options_lines(retry) == [options]
        assert retry.replace(options, "") == deck.replace(macro.options_line(deck), "")


def test_every_retry_differs_in_solver_and_operating_point():
    first = macro.options_line(macro.DECK.read_text())
    assert macro.RETRY_OPTIONS
    for name, options in macro.RETRY_OPTIONS:
        assert macro.solver(options) != macro.solver(first), name
        assert macro.operating_point(options)[0] != macro.operating_point(first)[0], name
    assert len({macro.solver(options) for _, options in macro.RETRY_OPTIONS}) == len(macro.RETRY_OPTIONS)


def test_settings_are_read_from_the_options_line():
    assert macro.solver(".options method=gear reltol=2e-3 rshunt=1e9 gminsteps=0") == ("gear", 2e-3, False)
    assert macro.solver(".options reltol=1e-3 klu") == ("trap", 1e-3, True)
    assert macro.operating_point(".options method=gear gminsteps=0 noopiter") == ("source", False)
    assert macro.operating_point(".options method=gear itl1=500") == ("gmin", True)


def test_a_second_options_line_is_refused():
    with pytest.raises(macro.MacroError):
        macro.options_line("title\n.options reltol=2e-3\n.option klu\n")
    with pytest.raises(macro.MacroError):
        macro.options_line("title\n.tran 20p 1n\n")
