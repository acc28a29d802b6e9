import copy

import klayout.db as kdb
import pytest

from kelpair.check import CheckError
from kelpair.check.contacts import contact_findings, contacted
from kelpair.tech import templates

SIDE = [0, 0, 2000, 400]


def region(*boxes):
    return kdb.Region([kdb.Box(*box) for box in boxes])


def ptap(diffusion, metal, contacts):
    return {"Activ": region(*diffusion), "pSD": region([-1000, -1000, 10000, 10000]), "NWell": region(),
            "Metal1": region(*metal), "Cont": region(*contacts)}


# MEASURING ONE SIDE

@pytest.mark.parametrize("contacts", [
    [[200, 120, 360, 280], [700, 120, 900, 280]],
    [[700, 120, 900, 280], [200, 120, 360, 280]],
])
def test_unequal_contacts_add_up_in_either_order(contacts):
    assert contacted(ptap([SIDE], [SIDE], contacts), "ptap", SIDE, 0) == (2, 360)


@pytest.mark.parametrize("contacts", [
    [[120, 200, 280, 360], [120, 700, 280, 940]],
    [[120, 700, 280, 940], [120, 200, 280, 360]],
])
def test_a_side_along_y_adds_the_heights(contacts):
    side = [0, 0, 400, 2000]
    assert contacted(ptap([side], [side], contacts), "ptap", side, 1) == (2, 400)


def test_a_contact_half_outside_is_not_counted():
    inside = [200, 120, 360, 280]
    layers = ptap([SIDE], [[0, 0, 1000, 400]], [inside, [920, 120, 1080, 280]])
    assert contacted(layers, "ptap", SIDE, 0) == (1, 160)
    layers = ptap([[0, 0, 1000, 400], [1000, 0, 2000, 200]], [SIDE], [inside, [1200, 120, 1360, 280]])
    assert contacted(layers, "ptap", SIDE, 0) == (1, 160)
    layers = ptap([[0, 0, 2400, 400]], [[0, 0, 2400, 400]], [inside, [1920, 120, 2080, 280]])
    assert contacted(layers, "ptap", SIDE, 0) == (1, 160)


def test_contacts_on_the_other_tie_are_not_counted():
    layers = ptap([SIDE], [SIDE], [[200, 120, 360, 280]])
    assert contacted(layers, "ntap", SIDE, 0) == (0, 0)
    layers["NWell"] = region([-500, -500, 2500, 900])
    layers["pSD"] = region()
    assert contacted(layers, "ntap", SIDE, 0) == (1, 160)


# A WHOLE RING

RING = {"kind": "ptap", "tie": "ptap", "outline": [[0, 0], [5000, 3000]], "inner": [[400, 400], [4600, 2600]],
        "width_nm": 400}


def drawn_ring(ring):
    """A record and the layers of a ptap ring whose sides carry the generator's contacts."""
    record = {"kind": "diff_pair", "cell": "nokit_ring", "device": {"dev": "sg13_lv_nmos"}, "ring": copy.deepcopy(ring)}
    (x0, y0), (x1, y1) = ring["outline"]
    (i0, j0), (i1, j1) = ring["inner"]
    band = region([x0, y0, x1, y1]) - region([i0, j0, i1, j1])
    contacts = []
    segments = [((x0, y0), x1 - x0, "h"), ((x0, j1), x1 - x0, "h")]
    if ring["kind"] != "none":
        segments += [((x0, j0), j1 - j0, "v"), ((i1, j0), j1 - j0, "v")]
    for (x, y), length, orient in segments:
        rects, _, _ = templates.tap_geometry({"kind": "ptap", "length": length, "orient": orient,
                                              "margin": templates.TIE_CONTACT_MARGIN})
        contacts += [[x + a[0], y + a[1], x + b[0], y + b[1]] for layer, (a, b), _ in rects if layer == "Cont"]
    layers = {"Activ": band, "Metal1": band, "pSD": region([x0 - 100, y0 - 100, x1 + 100, y1 + 100]),
              "NWell": region(), "Cont": region(*contacts)}
    return record, layers, contacts


def test_the_drawn_ring_passes():
    record, layers, _ = drawn_ring(RING)
    assert contact_findings(record, layers) == []


def test_a_side_one_contact_short_fails():
    record, layers, contacts = drawn_ring(RING)
    right = [c for c in contacts if c[0] >= 4600 and c[1] >= 400 and c[3] <= 2600]
    assert len(right) == 5
    layers["Cont"] = region(*[c for c in contacts if c != right[2]])
    assert contact_findings(record, layers) == [
        "ring: the ptap ring's right side is contacted over 0.64 um (4 contacts), but the generator draws 0.80 um "
        "(5 contacts)"]


def test_a_side_with_one_contact_more_fails():
    record, layers, contacts = drawn_ring(RING)
    layers["Cont"] = region(*contacts, [4700, 2400, 4860, 2560])
    assert contact_findings(record, layers) == [
        "ring: the ptap ring's right side is contacted over 0.96 um (6 contacts), but the generator draws 0.80 um "
        "(5 contacts)"]


def test_a_wider_contact_fails_at_the_same_count():
    record, layers, contacts = drawn_ring(RING)
    layers["Cont"] = region(*[c if c != [4720, 1420, 4880, 1580] else [4720, 1420, 4880, 1585] for c in contacts])
    assert contact_findings(record, layers) == [
        "ring: the ptap ring's right side is contacted over 0.805 um (5 contacts), but the generator draws 0.80 um "
        "(5 contacts)"]


def test_ring_none_holds_its_two_bars_only():
    ring = dict(RING, kind="none")
    record, layers, contacts = drawn_ring(ring)
    assert contact_findings(record, layers) == []
    layers["Cont"] = region(*[c for c in contacts if c[1] > 400])
    assert contact_findings(record, layers) == [
        "ring: the ptap tie bar below the devices has no contact, but the generator draws 2.24 um (14 contacts)"]


def test_tie_rows_are_held_too():
    record, layers, _ = drawn_ring(RING)
    row = {"tie": "ptap", "box": [400, 1300, 4600, 1700]}
    layers["Activ"] = layers["Metal1"] = layers["Activ"] + region(row["box"])
    assert contact_findings(record, layers, [row]) == [
        "ties: the recorded ptap tie row [400, 1300, 4600, 1700] has no contact, but the generator draws 1.76 um "
        "(11 contacts)"]


def test_a_transistor_has_no_ring():
    assert contact_findings({"kind": "transistor", "cell": "nokit_mos"}, {}) == []


@pytest.mark.parametrize("edit, message", [
    (lambda record: record.pop("ring"), "the record has no ring"),
    (lambda record: record["ring"].pop("outline"), "are not [[x0, y0], [x1, y1]] in whole nm"),
    (lambda record: record["ring"].update(inner=[[400, 400], [4600, "2600"]]), "are not [[x0, y0], [x1, y1]]"),
    (lambda record: record["ring"].update(inner=[[400, 400, 4600, 2600]]), "are not [[x0, y0], [x1, y1]]"),
    (lambda record: record["ring"].update(inner=[[400, 400], [5000, 2600]]), "does not lie inside its outline"),
    (lambda record: record["ring"].update(kind="nokit"), "ring kind 'nokit' is not one of ptap, ntap, none"),
    (lambda record: record["ring"].update(tie="ntap"), "the record's ring has the tie 'ntap', not ptap"),
    (lambda record: record["device"].update(dev="nokit_nmos"), "device 'nokit_nmos' is not one the checker knows"),
])
def test_a_garbled_ring_record_cannot_be_judged(edit, message):
    record, layers, _ = drawn_ring(RING)
    edit(record)
    with pytest.raises(CheckError, match=message.replace("[", r"\[").replace("(", r"\(")):
        contact_findings(record, layers)
