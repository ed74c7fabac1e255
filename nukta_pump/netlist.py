"""Subcircuit texts collected for one netlist, each once, in the order they are first added."""


class NetlistError(ValueError):
    """Two different subcircuits under one name, or a text that is not one subcircuit."""


class Subcircuits:
    def __init__(self):
        self.texts = {}

    def add(self, text):
        """Adds one .subckt ... .ends text unless the same one is there; returns its name."""
        lines = [line for line in text.strip().splitlines() if line.strip()]
        words = lines[0].split() if lines else []
        if len(words) < 2 or words[0].lower() != ".subckt" or not lines[-1].lower().startswith(".ends"):
            raise NetlistError(f"not one subcircuit: {text[:60]!r}")
        name, body = words[1], "\n".join(lines) + "\n"
        if name in self.texts and self.texts[name] != body:
            raise NetlistError(f"two different subcircuits are named {name}")
        self.texts.setdefault(name, body)
        return name

    def extend(self, text):
        """Adds every subcircuit of a netlist text; returns their names. Anything outside them but comments is refused."""
        names, block = [], []
        for number, line in enumerate(text.splitlines(), 1):
            word = line.split()[0].lower() if line.split() else ""
            if not block and word not in (".subckt", "") and not word.startswith("*"):
                raise NetlistError(f"line {number} lies outside any subcircuit: {line[:60]!r}")
            if word == ".subckt" and block:
                raise NetlistError(f"line {number} opens a subcircuit inside another")
            if word == ".subckt" or block:
                block.append(line)
            if word.startswith(".ends") and block:
                names.append(self.add("\n".join(block)))
                block = []
        if block:
            raise NetlistError(f"subcircuit {block[0].split()[1] if len(block[0].split()) > 1 else ''} has no .ends")
        return names

    def text(self):
        return "\n".join(self.texts.values())
