import math

import pytest

from clockwear.schema import Entries, Flag, Items, Mapping, Number, SchemaError, Table, Text


@pytest.mark.parametrize("kind, good, bad", [
    (Number(above=0), 5e-324, 0.0),
    (Number(minimum=1), 1, 0.999999),
    (Number(maximum=1), 1.0, 1.0000001),
    (Number(below=100), 99.99999, 100),
    (Number(minimum=0, integer=True), 0, -1),
    (Number(above=-273.15), -273.14, -273.15),
], ids=["above", "minimum", "maximum", "below", "integer", "temperature"])
def test_a_value_just_past_each_bound_fails(kind, good, bad):
    assert kind.check(good, "[t] k") == good
    with pytest.raises(SchemaError, match=r"\[t\] k: .* lies outside the range"):
        kind.check(bad, "[t] k")


@pytest.mark.parametrize("kind, value, message", [
    (Number(), True, "True is not a number"),
    (Number(), math.nan, "nan is not a number"),
    (Number(), math.inf, "inf is not a number"),
    (Number(), "1", "'1' is not a number"),
    (Number(integer=True), 2.0, "2.0 is not an integer"),
    (Text(), "", "'' is not a text"),
    (Text(), 3, "3 is not a text"),
    (Flag(), "yes", "'yes' is not true or false"),
    (Items(Number()), 1.0, "1.0 is not a list"),
    (Items(Number()), [], "the list is empty"),
    (Items(Number(), length=2), [1.0], "1 entries where 2 are needed"),
    (Items(Text(), distinct=True), ["a", "b", "a"], r"\['a'\] named twice"),
    (Items(Number(above=0)), [1.0, 0.0], r"\[t\] k\[1\]: 0.0 lies outside"),
    (Mapping(Number()), [1], r"\[1\] is not a table"),
    (Mapping(Mapping(Number())), {"c": {"p": "x"}}, r"\[t\] k.c.p: 'x' is not a number"),
], ids=["bool", "nan", "inf", "text", "float integer", "empty text", "number text", "flag", "list", "empty list",
        "length", "repeat", "list entry", "mapping", "nested mapping"])
def test_a_value_of_the_wrong_type_fails(kind, value, message):
    with pytest.raises(SchemaError, match=message):
        kind.check(value, "[t] k")


def test_a_table_names_its_unknown_and_missing_keys():
    table = Table({"a": Number(), "b": Text()}, optional=("b",))

    assert table.check({"a": 1}, "[t]") == {"a": 1}
    with pytest.raises(SchemaError, match=r"\[t\] c: unknown key; the keys here are a, b"):
        table.check({"a": 1, "c": 2}, "[t]")
    with pytest.raises(SchemaError, match=r"\[t\] a: missing"):
        table.check({"b": "x"}, "[t]")
    with pytest.raises(SchemaError, match=r"\[t.u\] v: unknown key"):
        Table({"u": Table({"w": Number()})}).check({"u": {"v": 1}}, "[t]")


def test_an_array_entry_is_named_by_its_name_or_its_place():
    entries = Entries(Table({"name": Text(), "temp": Number()}))

    with pytest.raises(SchemaError, match=r'\[\[corner\]\] "hot" temp: missing'):
        entries.check([{"name": "hot"}], "[[corner]]")
    with pytest.raises(SchemaError, match=r"\[\[corner\]\] \[2\] name: missing"):
        entries.check([{"name": "hot", "temp": 1}, {"temp": 2}], "[[corner]]")
    with pytest.raises(SchemaError, match="no entry"):
        entries.check([], "[[corner]]")


def test_a_document_names_its_tables_as_headers():
    document = Table({"grid": Table({"rounds": Number(minimum=1, integer=True), "loads": Mapping(Number())}),
                      "corner": Entries(Table({"name": Text()}))}, optional=("corner",))

    assert document.check({"grid": {"rounds": 1, "loads": {}}}, "") == {"grid": {"rounds": 1, "loads": {}}}
    with pytest.raises(SchemaError, match=r"^\[grid\] rounds: 0 lies outside"):
        document.check({"grid": {"rounds": 0, "loads": {}}}, "")
    with pytest.raises(SchemaError, match=r"^\[grid.loads\] nor2: 'x' is not a number"):
        document.check({"grid": {"rounds": 1, "loads": {"nor2": "x"}}}, "")
    with pytest.raises(SchemaError, match=r"^\[\[corner\]\] \[1\] name: missing"):
        document.check({"grid": {"rounds": 1, "loads": {}}, "corner": [{}]}, "")
    with pytest.raises(SchemaError, match=r"^\[grid\]: missing"):
        document.check({}, "")
    with pytest.raises(SchemaError, match=r"^grids: unknown key; the keys here are corner, grid"):
        document.check({"grid": {"rounds": 1, "loads": {}}, "grids": {}}, "")
