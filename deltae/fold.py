"""Folds the fingers of Magic's netlist back into multi-finger devices: python3 -m deltae.fold IN OUT."""
import re
import sys
from pathlib import Path

SCALE = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, '': 1.0}
NUMBER = re.compile(r'^([-+0-9.eE]+)([fpnum]?)$')


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f'not a number: {text}')
    return float(match.group(1)) * SCALE[match.group(2)]


def fold(lines):
    # Magic lists each finger as a device, which the kit's model does not treat as a finger of
    # one multi-finger device, and 630 of them made a chain transient 20 times slower.
    # Fingers that share gate, bulk, model and length and join the same two nets become one
    # device with the summed width, areas and perimeters; other lines stay.
    out, groups = [], {}
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith('X') or not fields[5].startswith('sg13_'):
            out.append(line.rstrip('\n'))
            continue
        name, d, g, s, b, model = fields[:6]
        params = dict(p.split('=', 1) for p in fields[6:])
        for key in ('w', 'l', 'ad', 'as', 'pd', 'ps'):
            if key not in params:
                raise ValueError(f'{name}: no {key} in "{line.strip()}"')
        if 'ng' in params and params['ng'] != '1':
            raise ValueError(f'{name}: already has ng={params["ng"]}')
        key = (model, params['l'], g, b, tuple(sorted((d, s))))
        if key not in groups:
            # the drain is the side that is not the bulk, where one is
            first, second = (s, d) if d == b else (d, s)
            groups[key] = {'name': name, 'd': first, 's': second, 'w': 0.0, 'ng': 0,
                           'ad': 0.0, 'as': 0.0, 'pd': 0.0, 'ps': 0.0, 'rest': params}
            out.append(key)
        group = groups[key]
        flipped = d != group['d']
        group['w'] += value(params['w'])
        group['ng'] += 1
        group['ad'] += value(params['as' if flipped else 'ad'])
        group['as'] += value(params['ad' if flipped else 'as'])
        group['pd'] += value(params['ps' if flipped else 'pd'])
        group['ps'] += value(params['pd' if flipped else 'ps'])

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        model, length, g, b, _ = item
        extra = ' '.join(f'{k}={v}' for k, v in group['rest'].items()
                         if k not in ('w', 'l', 'ng', 'ad', 'as', 'pd', 'ps'))
        text.append(f"{group['name']} {group['d']} {g} {group['s']} {b} {model} "
                    f"w={group['w'] * 1e6:.4f}u l={length} ng={group['ng']} "
                    f"ad={group['ad']:.5e} as={group['as']:.5e} pd={group['pd']:.5e} ps={group['ps']:.5e}"
                    + (f' {extra}' if extra else ''))
    return text, len(groups), sum(g['ng'] for g in groups.values())


def main(argv):
    if len(argv) != 3:
        sys.exit('usage: python3 -m deltae.fold MAGIC_NETLIST OUT')
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        sys.exit(f'fold: no extracted netlist at {source}')
    text, devices, fingers = fold(source.read_text().splitlines())
    if devices == 0:
        sys.exit(f'fold: no transistor in {source}')
    target.parent.mkdir(parents=True, exist_ok=True)
    header = f'* folded by deltae/fold.py from {source.name}: {fingers} fingers into {devices} devices'
    target.write_text(header + '\n' + '\n'.join(text) + '\n')
    print(header[2:])


if __name__ == '__main__':
    main(sys.argv)
