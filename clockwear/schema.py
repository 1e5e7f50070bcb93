import math


class SchemaError(Exception):
    pass


def _is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


class Number:
    """A finite number, or an integer, within optional bounds; open bounds exclude their value."""

    def __init__(self, minimum=None, above=None, maximum=None, below=None, integer=False, name=None):
        self.minimum, self.above, self.maximum, self.below, self.integer = minimum, above, maximum, below, integer
        self.name = name or ("an integer" if integer else "a number")

    def describe(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.above is not None:
            parts.append(f"above {self.above:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        if self.below is not None:
            parts.append(f"below {self.below:g}")
        return f"{self.name} {' and '.join(parts)}" if parts else self.name

    def check(self, value, where):
        if self.integer:
            if isinstance(value, bool) or not isinstance(value, int):
                raise SchemaError(f"{where}: {value!r} is not {self.describe()}")
        elif not _is_number(value):
            raise SchemaError(f"{where}: {value!r} is not {self.describe()}")
        if ((self.minimum is not None and value < self.minimum) or (self.above is not None and value <= self.above)
                or (self.maximum is not None and value > self.maximum)
                or (self.below is not None and value >= self.below)):
            raise SchemaError(f"{where}: {value!r} lies outside the range, {self.describe()}")
        return value


class Text:
    def check(self, value, where):
        if not isinstance(value, str) or not value.strip():
            raise SchemaError(f"{where}: {value!r} is not a text")
        return value


class Flag:
    def check(self, value, where):
        if not isinstance(value, bool):
            raise SchemaError(f"{where}: {value!r} is not true or false")
        return value


class Items:
    """A list of one kind of value, with an optional exact length, no repeats if distinct."""

    def __init__(self, item, length=None, empty=False, distinct=False):
        self.item, self.length, self.empty, self.distinct = item, length, empty, distinct

    def check(self, value, where):
        if not isinstance(value, list):
            raise SchemaError(f"{where}: {value!r} is not a list")
        if self.length is not None and len(value) != self.length:
            raise SchemaError(f"{where}: {len(value)} entries where {self.length} are needed")
        if not value and not self.empty:
            raise SchemaError(f"{where}: the list is empty")
        for number, entry in enumerate(value):
            self.item.check(entry, f"{where}[{number}]")
        if self.distinct and len(set(value)) != len(value):
            repeated = sorted({entry for entry in value if value.count(entry) > 1})
            raise SchemaError(f"{where}: {repeated} named twice")
        return value


class Table:
    """A table of known keys; every key is required unless it is in optional."""

    def __init__(self, fields, optional=()):
        self.fields, self.optional = fields, set(optional)

    def check(self, value, where):
        if not isinstance(value, dict):
            raise SchemaError(f"{where}: {value!r} is not a table")
        unknown = sorted(set(value) - set(self.fields))
        if unknown:
            raise SchemaError(f"{join(where, unknown[0])}: unknown key; the keys here are "
                              f"{', '.join(sorted(self.fields))}")
        for key, kind in self.fields.items():
            if key in value:
                kind.check(value[key], field(where, key, kind))
            elif key not in self.optional:
                raise SchemaError(f"{field(where, key, kind)}: missing")
        return value


class Mapping:
    """A table whose keys are names (cells, pins) and whose values are all of one kind."""

    def __init__(self, item):
        self.item = item

    def check(self, value, where):
        if not isinstance(value, dict):
            raise SchemaError(f"{where}: {value!r} is not a table")
        for key, entry in value.items():
            self.item.check(entry, join(where, key))
        return value


class Entries:
    """An array of tables, [[name]] in TOML; each entry is named by its name key, or else by its position."""

    def __init__(self, table):
        self.table = table

    def check(self, value, where):
        if not isinstance(value, list) or not all(isinstance(entry, dict) for entry in value):
            raise SchemaError(f"{where}: not an array of tables")
        if not value:
            raise SchemaError(f"{where}: no entry")
        for number, entry in enumerate(value):
            label = f'"{entry["name"]}"' if isinstance(entry.get("name"), str) else f"[{number + 1}]"
            self.table.check(entry, f"{where} {label}")
        return value


def field(where, key, kind):
    """A field's place; a table at the top level or directly below a table header gets a header of its own,
    as [shift.added_loads] in TOML."""
    header = not where or where.startswith("[") and where.endswith("]") and " " not in where
    if header and isinstance(kind, Entries) and not where:
        return f"[[{key}]]"
    if header and isinstance(kind, (Table, Mapping)):
        return f"[{key}]" if not where else f"{where[:-1]}.{key}]"
    return join(where, key)


def join(where, key):
    """A key's place: the table's header, then the keys down to it joined by dots."""
    if not where:
        return key
    if where.endswith(("]", '"')):
        return f"{where} {key}"
    return f"{where}.{key}"
