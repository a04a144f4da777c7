"""Device lines shared by the netlist generators in ip/."""


def mos(name, drain, gate, source, body, kind, w, l, note=''):
    area = round(w * 0.29, 4)
    perimeter = round(2 * (w + 0.29), 4)
    line = (f'{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}fet_g5v0d10v5 '
            f'w={w} l={l} ad={area} as={area} pd={perimeter} ps={perimeter}')
    return line + (f'  ; {note}' if note else '')


def inverter(name, out, inp, wn, wp, l):
    return [mos(f'{name}n', out, inp, 'VSS', 'VSS', 'n', wn, l),
            mos(f'{name}p', out, inp, 'VDD', 'VDD', 'p', wp, l)]


def chain(label, top, bottom, units, device, first=1):
    """Resistor units in series from top to bottom, named xr<label><index>."""
    nodes = [top] + [f'{label}_{index}' for index in range(first, first + units - 1)] + [bottom]
    return [f'xr{label}{index + first} {nodes[index]} {nodes[index + 1]} VSS {device}'
            for index in range(units)]
