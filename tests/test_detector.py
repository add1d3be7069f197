import re

import pytest

from benches import hierarchy
from benches import model as corner_model

ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


# PRESET AND RUN LENGTH

@pytest.mark.parametrize("cable_db", [4, 16])
def test_release_follows_the_clock_by_the_preset(cable_db):
    release, stop = corner_model.timing(cable_db)
    assert release == pytest.approx(hierarchy.arrival(cable_db) + corner_model.PRESET_AFTER_ARRIVAL, abs=1e-15)
    assert stop == pytest.approx(release + corner_model.SETTLE_MAX_RUN, abs=1e-15)


def test_settle_deck_drops_preset_at_release():
    text, release, stop = corner_model.settle_deck(ENV, 4, cable_form="ladder")
    preset = re.search(r"^vpreset preset 0 pwl\(0 \{vdd\} (\S+) \{vdd\} (\S+) 0\)$", text, re.M)
    assert preset, "no preset source in the deck"
    assert float(preset.group(1)) == pytest.approx(release, rel=1e-6)
    assert float(preset.group(2)) == pytest.approx(release + 1e-9, rel=1e-6)
    assert stop > release + corner_model.SETTLE_MIN_RUN
