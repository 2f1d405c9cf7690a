import pathlib
import re


class DeckError(RuntimeError):
    pass


def fill_text(text, values, tokens=None, name="deck"):
    """Set the named .param values and replace path tokens in a plain deck."""
    tokens = tokens or {}
    found = set()

    def replace(line):
        if not line.lower().startswith(".param"):
            return line
        for key, value in values.items():
            pattern = r"(\b%s\s*=\s*)(\{[^}]*\}|\S+)" % re.escape(key)
            if re.search(pattern, line):
                found.add(key)
                text = value if isinstance(value, str) else "%.12g" % value
                line = re.sub(pattern, lambda match: match.group(1) + text, line)
        return line

    lines = []
    for line in text.splitlines():
        line = replace(line)
        for token, path in tokens.items():
            line = line.replace(token, str(path))
        lines.append(line)
    missing = sorted(set(values) - found)
    if missing:
        raise DeckError("%s has no .param for %s" % (name, ", ".join(missing)))
    return "\n".join(lines) + "\n"


def fill_deck(template, target, values, tokens=None):
    """Copy a plain deck to target with its .param values and tokens filled in."""
    template, target = pathlib.Path(template), pathlib.Path(target)
    text = fill_text(template.read_text(), values, tokens, template.name)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target
