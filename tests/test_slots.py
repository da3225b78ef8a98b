"""The extra slots that the macro and model commands share, and the model's decks side by side."""
import threading
import time

import pytest

from passram.slots import ExtraSlots, pool_folder, side_by_side


def test_the_pool_lies_in_the_run_spec_folder(tmp_path):
    assert pool_folder(tmp_path / "spec" / "model" / "ss") == (tmp_path / "spec").resolve()
    assert pool_folder(tmp_path / "spec" / "macro" / "tt") == pool_folder(tmp_path / "spec" / "model" / "ff")


def test_two_slots_and_no_third(tmp_path):
    first, second = ExtraSlots(tmp_path).take(), ExtraSlots(tmp_path).take()
    assert first is not None and second is not None
    assert ExtraSlots(tmp_path).take() is None
    ExtraSlots.give(first)
    again = ExtraSlots(tmp_path).take()
    assert again is not None
    ExtraSlots.give(again)
    ExtraSlots.give(second)


def sleeper(name, spans, seconds=0.3):
    def run():
        start = time.monotonic()
        time.sleep(seconds)
        spans[name] = (start, time.monotonic(), threading.get_ident())
        return name.upper()
    return run


def overlap(a, b):
    return a[0] < b[1] and b[0] < a[1]


def test_free_slots_run_the_decks_beside_the_own_lane(tmp_path):
    spans = {}
    result, results = side_by_side(sleeper("own", spans), [sleeper("sense", spans), sleeper("access", spans)], tmp_path)
    assert result == "OWN" and results == ["SENSE", "ACCESS"]
    assert overlap(spans["own"], spans["sense"]) and overlap(spans["own"], spans["access"])
    assert spans["sense"][2] != threading.get_ident() != spans["access"][2]
    # every slot is given back
    handles = [ExtraSlots(tmp_path).take() for _ in range(2)]
    assert None not in handles
    for handle in handles:
        ExtraSlots.give(handle)


def test_held_slots_run_the_decks_in_turn_after_the_own_lane(tmp_path):
    held = [ExtraSlots(tmp_path).take() for _ in range(2)]
    spans = {}
    result, results = side_by_side(sleeper("own", spans, 0.1), [sleeper("sense", spans, 0.1),
                                                               sleeper("access", spans, 0.1)], tmp_path)
    for handle in held:
        ExtraSlots.give(handle)
    assert results == ["SENSE", "ACCESS"]
    assert {span[2] for span in spans.values()} == {threading.get_ident()}
    assert spans["own"][1] <= spans["sense"][0] and spans["sense"][1] <= spans["access"][0]


def test_one_free_slot_takes_the_first_deck(tmp_path):
    held = ExtraSlots(tmp_path).take()
    spans = {}
    own_started, access_started = threading.Event(), threading.Event()

    def own():
        start = time.monotonic()
        own_started.set()
        # ends only once a lane has taken the second deck, so the order does not hang on timing
        access_started.wait(timeout=10)
        spans["own"] = (start, time.monotonic(), threading.get_ident())

    def sense():
        own_started.wait(timeout=10)
        sleeper("sense", spans, 0.1)()

    def access():
        access_started.set()
        sleeper("access", spans, 0.1)()

    side_by_side(own, [sense, access], tmp_path)
    ExtraSlots.give(held)
    # the lane that holds the free slot runs both, one after the other, beside the own lane
    assert overlap(spans["own"], spans["sense"])
    assert spans["access"][2] == spans["sense"][2] != threading.get_ident()
    assert spans["sense"][1] <= spans["access"][0]


def test_an_error_beside_is_raised_once_the_own_lane_has_ended(tmp_path):
    # one free slot, so the deck behind the broken one can only start after the error
    held = ExtraSlots(tmp_path).take()
    spans = {}

    def broken():
        raise RuntimeError("model_sense: ngspice stopped")

    with pytest.raises(RuntimeError, match="model_sense"):
        side_by_side(sleeper("own", spans), [broken, sleeper("access", spans)], tmp_path)
    ExtraSlots.give(held)
    # the own lane ends its deck; nothing starts after the error
    assert set(spans) == {"own"}
    handles = [ExtraSlots(tmp_path).take() for _ in range(2)]
    assert None not in handles


def test_a_deck_left_waiting_after_the_own_lane_takes_a_slot_freed_since(tmp_path):
    held = [ExtraSlots(tmp_path).take() for _ in range(2)]
    spans = {}

    def own():
        time.sleep(0.1)
        for handle in held:  # the other commands give their slots back while the chain runs
            ExtraSlots.give(handle)
        return "OWN"

    _, results = side_by_side(own, [sleeper("sense", spans), sleeper("access", spans)], tmp_path)
    assert results == ["SENSE", "ACCESS"]
    assert overlap(spans["sense"], spans["access"])
    assert spans["sense"][2] == threading.get_ident() != spans["access"][2]
