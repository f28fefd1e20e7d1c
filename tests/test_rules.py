"""Rules step tests"""
import json

import pytest

from ilex import kit, rules

LAYER_PREFIXES = ("Act_", "Gat_", "Cnt_", "M1_", "V1_", "Mn_", "NW_", "pSD_", "nSD_")


def kit_rules():
    return json.loads(kit.drc_rule_table().read_text())["drc_rules"]


def write_table(path, table):
    path.write_text(json.dumps({"drc_rules": table}))
    return path


def test_needed_holds_every_layer_rule_of_the_kit():
    table = kit_rules()
    layer_rules = {name for name in table if name.startswith(LAYER_PREFIXES)}
    print(f"{len(layer_rules)} layer rules in the kit table, {len(rules.NEEDED)} needed")
    assert layer_rules <= set(rules.NEEDED)
    assert "grid" in rules.NEEDED
    assert len(set(rules.NEEDED)) == len(rules.NEEDED)


def test_load_reads_the_kit_values():
    table = kit_rules()
    values = rules.load(rules.NEEDED)
    print(f"read {len(values)} rules, Act_a {values['Act_a']}, Gat_a {values['Gat_a']}, grid {values['grid']}")
    assert values == {name: table[name] for name in rules.NEEDED}
    assert list(values) == rules.NEEDED


def test_step_writes_rules_json(tmp_path, capsys):
    out = tmp_path / "kit" / "rules.json"
    assert rules.main(["--out", str(out)]) == 0
    print(capsys.readouterr().out)
    document = json.loads(out.read_text())
    first = next(iter(document))
    assert first == "generator"
    assert document[first].startswith("ilex.rules from ")
    assert document[first].endswith(str(kit.drc_rule_table()))
    assert document["rules"]["M1_b"] == kit_rules()["M1_b"]


def test_missing_rule_stops_and_names_it(tmp_path, capsys):
    table = kit_rules()
    del table["Cnt_b"]
    path = write_table(tmp_path / "short.json", table)
    with pytest.raises(rules.RuleError, match=r"lacks the rule Cnt_b$"):
        rules.load(rules.NEEDED, path)
    assert rules.main(["--out", str(tmp_path / "rules.json"), "--table", str(path)]) == 1
    text = capsys.readouterr().err
    print(text)
    assert "Cnt_b" in text and str(path) in text
    assert not (tmp_path / "rules.json").exists()


def test_name_the_table_lacks_stops(tmp_path):
    path = write_table(tmp_path / "table.json", {"Act_a": 0.15})
    assert rules.load(["Act_a"], path) == {"Act_a": 0.15}
    with pytest.raises(rules.RuleError, match="lacks the rules Act_z, M2_a"):
        rules.load(["Act_a", "Act_z", "M2_a"], path)


@pytest.mark.parametrize("content, words", [
    ('{"drc_rules": {"Act_a": 0.15,', "is not valid JSON"),
    ('{"rules": {"Act_a": 0.15}}', "has no drc_rules object"),
    ('["Act_a", 0.15]', "has no drc_rules object"),
    ('{"drc_rules": ["Act_a"]}', "has no drc_rules object"),
])
def test_garbled_table_stops_and_names_it(tmp_path, capsys, content, words):
    path = tmp_path / "garbled.json"
    path.write_text(content)
    with pytest.raises(rules.RuleError, match=words) as error:
        rules.load(["Act_a"], path)
    print(error.value)
    assert str(path) in str(error.value)
    assert rules.main(["--out", str(tmp_path / "rules.json"), "--table", str(path)]) == 1
    assert str(path) in capsys.readouterr().err


@pytest.mark.parametrize("value, good", [
    (0.0, True), (4, True), ("No value", False), (True, False), (None, False), (float("nan"), False),
])
def test_rule_value_must_be_a_number(tmp_path, value, good):
    path = tmp_path / "table.json"
    path.write_text(json.dumps({"drc_rules": {"LBE_h": value}}))
    if good:
        assert rules.load(["LBE_h"], path) == {"LBE_h": value}
    else:
        with pytest.raises(rules.RuleError, match="rule LBE_h has no numeric value"):
            rules.load(["LBE_h"], path)


def test_missing_table_stops_and_names_it(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(rules.RuleError, match=f"{path} does not exist"):
        rules.load(["Act_a"], path)


def test_wrong_kit_stops_and_names_it(tmp_path, capsys):
    assert rules.main(["--out", str(tmp_path / "rules.json"), "--kit", "nokit"]) == 1
    text = capsys.readouterr().err
    print(text)
    assert "'nokit'" in text
    assert not (tmp_path / "rules.json").exists()
