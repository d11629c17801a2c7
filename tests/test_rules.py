"""Rule table against the kit."""
import re
import shutil
from pathlib import Path

import pytest

from idle_swing import ROOT
from idle_swing import kit as kitmod
from idle_swing import rules as rulesmod
from idle_swing.kit import KitError, kit_layers, kit_rules, kit_table
from idle_swing.rules import RulesError, compare, load

CASES = ROOT / "tests" / "cases" / "rules"
TABLE = ROOT / "tech" / "sg13g2_rules.toml"

# Rules and layers the drawer uses
NEEDED_RULES = """grid Act.a Act.b Act.c Act.d Gat.a3 Gat.a4 Gat.b Gat.b1 Gat.c Gat.d Gat.e
Cnt.a Cnt.b Cnt.c Cnt.c.digibnd Cnt.d Cnt.e Cnt.f Cnt.g1 Cnt.g2 M1.a M1.b M1.c M1.c1 M1.d M1.e
M2.a M2.b M2.c M2.c1 M2.d M2.e V1.a V1.b V1.c V1.c1 pSD.a pSD.b pSD.c pSD.c1 pSD.d pSD.d1
pSD.i1 pSD.j1 pSD.k NW.a NW.b NW.b1 NW.c1 NW.d1 NW.e1 NW.c1.dig NW.d1.dig NW.e1.dig
NW.f1.digibnd TGO.a TGO.b TGO.c TGO.d TGO.e TGO.f LU.a LU.b""".split()
NEEDED_LAYERS = """Activ GatPoly Cont nSD Metal1 Metal1.pin Metal1.text Metal2 Metal2.pin
Metal2.text pSD DigiBnd Via1 NWell ThickGateOx prBoundary.boundary""".split()

# Rules the kit gives in the JSON only and in the extra deck only
FROM_JSON = "NW.b1"
FROM_DECK = "NW.c1.dig"


@pytest.fixture(scope="module")
def kit():
    return kit_table()


@pytest.fixture(scope="module")
def ours():
    return load()


def edit_table(tmp_path, pattern, replacement, name="edited.toml"):
    """Copy of the table with exactly one line changed."""
    text, n = re.subn(pattern, replacement, TABLE.read_text(encoding="utf-8"),
                      count=0, flags=re.MULTILINE)
    assert n == 1, f"{pattern!r} matched {n} lines of {TABLE}"
    path = tmp_path / name
    path.write_text(text, encoding="utf-8")
    return path


def set_rule(tmp_path, name, value):
    return edit_table(tmp_path, rf'^"{re.escape(name)}" = \S+', f'"{name}" = {value!r}')


def fake_kit(tmp_path):
    """Copy of the kit files kit.py reads, under tmp_path as PDK_ROOT."""
    real = kitmod.tech_dir()
    tech = tmp_path / "pdk" / kitmod.TECH
    shutil.copytree(real / kitmod.DECKS, tech / kitmod.DECKS)
    shutil.copy2(real / kitmod.LYP_FILE, tech / kitmod.LYP_FILE)
    return tmp_path / "pdk", tech


def edit_kit_file(path, pattern, replacement):
    text, n = re.subn(pattern, replacement, path.read_text(encoding="utf-8"))
    assert n == 1, f"{pattern!r} matched {n} times in {path}"
    path.write_text(text, encoding="utf-8")


# Table against the kit

def test_table_equals_kit(ours, kit):
    diffs = compare(ours, kit)
    assert diffs == [], "tech/sg13g2_rules.toml differs from the kit:\n" + "\n".join(diffs)


def test_table_holds_every_rule_and_layer_the_drawer_needs(ours):
    missing = [n for n in NEEDED_RULES if n not in ours]
    missing += [f"layer {n}" for n in NEEDED_LAYERS if n not in ours.layers]
    assert missing == []


def test_test_rules_come_from_the_sources_they_stand_for(kit):
    assert [s.split()[0] for s in kit["rules"].sources[FROM_JSON]] == [kitmod.JSON_FILE.name]
    assert kit["rules"].sources[FROM_DECK] == [kitmod.MAXIMAL_FILE.name]


# Table API

def test_rules_api(ours):
    assert ours["Gat.a3"] == pytest.approx(0.45)
    assert ours.layer("Activ") == (1, 0)
    assert ours.layer("prBoundary.boundary") == (189, 4)
    assert ours.grid == pytest.approx(0.005)
    assert ours.kit == "ihp-sg13g2"
    assert load(TABLE).rules == ours.rules


def test_unknown_rule_or_layer_raises_keyerror_naming_it(ours):
    with pytest.raises(KeyError, match=r"Gat\.z9"):
        ours["Gat.z9"]
    with pytest.raises(KeyError, match="Metal9"):
        ours.layer("Metal9")


# Value 5 nm off either way, and the tolerance

@pytest.mark.parametrize("name", [FROM_JSON, FROM_DECK])
@pytest.mark.parametrize("delta", [+0.005, -0.005])
def test_value_5nm_off_fails(tmp_path, ours, kit, name, delta):
    path = set_rule(tmp_path, name, round(ours[name] + delta, 6))
    diffs = compare(load(path), kit)
    assert len(diffs) == 1 and diffs[0].startswith(f"{name}:"), diffs


@pytest.mark.parametrize("delta,fails", [(0.00005, False), (-0.00005, False),
                                         (0.0002, True), (-0.0002, True)])
def test_tolerance_is_0_0001um(tmp_path, ours, kit, delta, fails):
    path = set_rule(tmp_path, "Gat.a3", round(ours["Gat.a3"] + delta, 6))
    assert bool(compare(load(path), kit)) is fails


def test_kit_side_change_fails_for_json_and_deck_values(tmp_path, ours):
    root, tech = fake_kit(tmp_path)
    assert compare(ours, kit_table(root)) == []
    edit_kit_file(tech / kitmod.JSON_FILE, r'"NW_b1": 1\.8,', '"NW_b1": 1.805,')
    edit_kit_file(tech / kitmod.MAXIMAL_FILE,
                  r'(output\("NW\.c1\.dig", "[^"]*= )0\.31"', r'\g<1>0.315"')
    diffs = compare(ours, kit_table(root))
    assert sorted(d.split(":")[0] for d in diffs) == sorted([FROM_JSON, FROM_DECK]), diffs


# Rule the kit lacks or gives no value

def test_rule_name_the_kit_lacks_fails(tmp_path, kit):
    path = edit_table(tmp_path, r'^("Gat\.e" = \S+.*)$', r'\1' + '\n"Gat.z9" = 0.3')
    diffs = compare(load(path), kit)
    assert diffs == ["Gat.z9: the kit has no rule Gat.z9"]


def test_rule_the_kit_gives_no_value_fails(ours, kit):
    data = {"kit": "ihp-sg13g2", "grid": 0.005, "Cnt.g": 0.0, "layers": {"Activ": [1, 0]}}
    diffs = compare(data, kit)
    assert len(diffs) == 1 and diffs[0].startswith("Cnt.g: the kit gives no value")


# Layer number off by one

@pytest.mark.parametrize("line,new", [
    (r"^Activ = \[1, 0\]", "Activ = [2, 0]"),
    (r"^Activ = \[1, 0\]", "Activ = [0, 0]"),
    (r'^"Metal1\.pin" = \[8, 2\]', '"Metal1.pin" = [8, 3]'),
    (r'^"prBoundary\.boundary" = \[189, 4\]', '"prBoundary.boundary" = [189, 3]'),
])
def test_layer_off_by_one_fails(tmp_path, kit, line, new):
    diffs = compare(load(edit_table(tmp_path, line, new)), kit)
    assert len(diffs) == 1 and diffs[0].startswith("layer "), diffs


def test_layer_the_kit_lacks_fails(tmp_path, kit):
    path = edit_table(tmp_path, r"^(Activ = \[1, 0\])$", r"\1" + "\n\"Activ.nope\" = [1, 99]")
    assert compare(load(path), kit) == ["layer Activ.nope: the kit has no layer Activ.nope"]


# Kit that disagrees with itself

@pytest.mark.parametrize("which", ["json", "deck"])
def test_kit_sources_that_differ_raise(tmp_path, ours, which):
    root, tech = fake_kit(tmp_path)
    if which == "json":
        edit_kit_file(tech / kitmod.JSON_FILE, r'"Gat_a3": 0\.45,', '"Gat_a3": 0.455,')
    else:
        edit_kit_file(tech / kitmod.MAXIMAL_FILE,
                      r'(output\("Gat\.a3", "[^"]*= )0\.45"', r'\g<1>0.44"')
    rules = kit_rules(root)
    assert "Gat.a3" in rules.conflicts
    with pytest.raises(KitError, match=r"Gat\.a3"):
        rules["Gat.a3"]
    with pytest.raises(KitError, match=r"Gat\.a3"):
        rules.get("Gat.a3")
    with pytest.raises(KitError, match=r"Gat\.a3"):
        compare(ours, kit_table(root))


def test_json_grid_and_offgrid_deck_differ_raise(tmp_path):
    root, tech = fake_kit(tmp_path)
    edit_kit_file(tech / kitmod.OFFGRID_FILE, r"GRID = 5\.nm", "GRID = 10.nm")
    with pytest.raises(KitError, match="grid"):
        kit_rules(root)["grid"]


# Missing or garbled kit

def test_empty_pdk_root_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=re.escape(str(tmp_path))):
        kit_rules()
    with pytest.raises(KitError, match=re.escape(str(tmp_path))):
        kit_layers()


def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_rules()


@pytest.mark.parametrize("rel", [kitmod.JSON_FILE, kitmod.MAXIMAL_FILE, kitmod.METALN_FILE,
                                 kitmod.VIAN_FILE, kitmod.OFFGRID_FILE])
def test_missing_rule_file_raises_naming_it(tmp_path, rel):
    root, tech = fake_kit(tmp_path)
    (tech / rel).unlink()
    with pytest.raises(KitError, match=re.escape(rel.name)):
        kit_rules(root)


@pytest.mark.parametrize("rel", [kitmod.LYP_FILE, kitmod.LAYERS_DEF_FILE])
def test_missing_layer_file_raises_naming_it(tmp_path, rel):
    root, tech = fake_kit(tmp_path)
    (tech / rel).unlink()
    with pytest.raises(KitError, match=re.escape(rel.name)):
        kit_layers(root)


@pytest.mark.parametrize("rel,junk,reader", [
    (kitmod.JSON_FILE, '{ "drc_rules": { "grid": 0.005, ', kit_rules),
    (kitmod.JSON_FILE, '{ "rules": {} }', kit_rules),
    (kitmod.MAXIMAL_FILE, "# nothing here\n", kit_rules),
    (kitmod.METALN_FILE, "# nothing here\n", kit_rules),
    (kitmod.OFFGRID_FILE, "# nothing here\n", kit_rules),
    (kitmod.LYP_FILE, "<layer-properties><properties><name>Activ.drawing", kit_layers),
    (kitmod.LYP_FILE, "<layer-properties></layer-properties>", kit_layers),
    (kitmod.LAYERS_DEF_FILE, "# nothing here\n", kit_layers),
])
def test_garbled_kit_file_raises_naming_it(tmp_path, rel, junk, reader):
    root, tech = fake_kit(tmp_path)
    (tech / rel).write_text(junk, encoding="utf-8")
    with pytest.raises(KitError, match=re.escape(rel.name)):
        reader(root)


def test_lyp_and_layers_def_that_differ_raise(tmp_path):
    root, tech = fake_kit(tmp_path)
    edit_kit_file(tech / kitmod.LAYERS_DEF_FILE, r"activ_drw = get_polygons\(1, 0\)",
                  "activ_drw = get_polygons(2, 0)")
    with pytest.raises(KitError, match="activ_drw"):
        kit_layers(root)


# Garbled, wrong-kit or malformed table

@pytest.mark.parametrize("case", ["garbled.toml", "nokit.toml", "nokitline.toml",
                                  "nonnumber.toml", "badlayer.toml"])
def test_bad_table_raises(case):
    with pytest.raises(RulesError, match=re.escape(case)):
        load(CASES / case)


def test_nokit_table_message():
    with pytest.raises(RulesError, match="nokit"):
        load(CASES / "nokit.toml")


def test_table_of_other_kit_as_dict_raises(ours):
    data = {"kit": "nokit", "grid": 0.005, "Gat.a3": 0.45, "layers": {"Activ": [1, 0]}}
    with pytest.raises(RulesError, match="nokit"):
        compare(data, {"rules": {}, "layers": {}})


def test_missing_table_raises(tmp_path):
    with pytest.raises(RulesError, match="missing"):
        load(tmp_path / "none.toml")


def test_kit_given_as_flat_rule_dict_raises(ours, kit):
    with pytest.raises(TypeError):
        compare(ours, dict(kit["rules"]))


def test_default_path_is_the_project_table():
    assert Path(rulesmod.DEFAULT_PATH) == TABLE
    assert TABLE.is_file()
