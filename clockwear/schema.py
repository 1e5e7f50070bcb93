import math


class SchemaError(Exception):
    pass


def _is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


class Number:
    """A finite number, or an integer, within optional bounds; open bounds exclude their value."""

    def __init__(self, minimum=None, above=None, maximum=None, below=None, integer=False):
        self.minimum, self.above, self.maximum, self.below, self.integer = minimum, above, maximum, below, integer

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
        kind = "an integer" if self.integer else "a number"
        return f"{kind} {' and '.join(parts)}" if parts else kind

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
                kind.check(value[key], join(where, key))
            elif key not in self.optional:
                raise SchemaError(f"{join(where, key)}: missing")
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

    def __init__(self, table, empty=False):
        self.table, self.empty = table, empty

    def check(self, value, where):
        if not isinstance(value, list) or not all(isinstance(entry, dict) for entry in value):
            raise SchemaError(f"{where}: not an array of tables")
        if not value and not self.empty:
            raise SchemaError(f"{where}: no entry")
        for number, entry in enumerate(value):
            label = f'"{entry["name"]}"' if isinstance(entry.get("name"), str) else f"[{number + 1}]"
            self.table.check(entry, f"{where} {label}")
        return value


def join(where, key):
    """A key's place: the table's header, then the keys down to it joined by dots."""
    if not where:
        return key
    if where.endswith(("]", '"')):
        return f"{where} {key}"
    return f"{where}.{key}"


def check_file(data, sections, source, optional=()):
    """Check a whole TOML document against its sections; every error names the file, the table and the key."""
    known = {name for name, _, _, _ in sections}
    unknown = sorted(set(data) - known)
    try:
        if unknown:
            kind = "table" if isinstance(data[unknown[0]], dict) else "key"
            raise SchemaError(f"{unknown[0]}: unknown top-level {kind}; the file holds {', '.join(sorted(known))}")
        for name, table, table_optional, array in sections:
            header = f"[[{name}]]" if array else f"[{name}]"
            if name not in data:
                if name in optional:
                    continue
                raise SchemaError(f"{header}: missing")
            kind = table if isinstance(table, Table) else Table(table, table_optional)
            (Entries(kind) if array else kind).check(data[name], header)
    except SchemaError as error:
        raise SchemaError(f"{source}: {error}") from None
    return data
