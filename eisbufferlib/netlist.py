"""SPICE subcircuits written from generator parameters, never from a layout."""


def _number(value):
    text = f"{value:.6g}"
    return text


class Subckt:
    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        self.lines = []
        self.count = 0

    def device(self, model, drain, gate, source, body, **params):
        values = " ".join(f"{key}={_number(value)}" for key, value in params.items())
        self.lines.append(f"XM{self.count} {drain} {gate} {source} {body} {model} {values}")
        self.count += 1

    def instance(self, name, nets, cell):
        self.lines.append(f"X{name} {' '.join(nets)} {cell}")

    def text(self):
        body = "\n".join(self.lines)
        return f".subckt {self.name} {' '.join(self.ports)}\n{body}\n.ends {self.name}\n"
