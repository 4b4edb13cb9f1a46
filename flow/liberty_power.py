#!/usr/bin/env python3
import re
import sys


def strip(line):
    return re.sub(r'/\*.*?\*/', '', re.sub(r'"[^"]*"', '""', line))


# Groups as [header, items], an item being a line or a group
def parse(lines):
    root = [None, []]
    stack = [root]
    for number, line in enumerate(lines, 1):
        code = strip(line)
        opens, closes = code.count('{'), code.count('}')
        if opens + closes > 1 or (closes and code.strip() != '}'):
            sys.exit(f'liberty_power: line {number} opens or closes more than one group')
        if opens:
            group = [line, []]
            stack[-1][1].append(group)
            stack.append(group)
        elif closes:
            if len(stack) == 1:
                sys.exit(f'liberty_power: line {number} closes no group')
            stack.pop()[1].append(line)
        else:
            stack[-1][1].append(line)
    if len(stack) != 1:
        sys.exit('liberty_power: a group is not closed')
    return root


def name(group):
    return strip(group[0]).split('(')[0].strip() if group[0] is not None else None


def argument(group):
    return group[0].split('(')[1].split(')')[0].strip(' "')


def attribute(group, key):
    for item in group[1]:
        if isinstance(item, str):
            match = re.match(r'\s*' + key + r'\s*:\s*"?([^";]*)', item)
            if match:
                return match.group(1).strip()
    return None


def write(group, out):
    if group[0] is not None:
        out.append(group[0])
    for item in group[1]:
        if isinstance(item, str):
            out.append(item)
        else:
            write(item, out)


# Liberty applies an input pin's default internal power to the states that no when covers, but
# OpenSTA adds it to the state-dependent groups in every state, which counts a register's clock
# pin twice. The default group gets the complement of the others as its own when.
def complement_defaults(group, cell, changed):
    if name(group) == 'cell':
        cell = argument(group)
    if name(group) == 'pin' and attribute(group, 'direction') == 'input':
        powers = [item for item in group[1] if isinstance(item, list) and name(item) == 'internal_power']
        for power in powers:
            if attribute(power, 'when') is not None:
                continue
            related = attribute(power, 'related_pin')
            conditions = [attribute(other, 'when') for other in powers
                          if attribute(other, 'when') is not None
                          and attribute(other, 'related_pin') == related]
            if conditions:
                indent = re.match(r'\s*', power[0]).group(0) + '  '
                union = ' | '.join(f'({condition})' for condition in conditions)
                power[1].insert(0, f'{indent}when : "!({union})";')
                changed.append(f'{cell}/{argument(group)}')
    for item in group[1]:
        if isinstance(item, list):
            complement_defaults(item, cell, changed)


source, target = sys.argv[1:3]
with open(source) as handle:
    tree = parse(handle.read().split('\n'))
changed = []
complement_defaults(tree, None, changed)
out = []
write(tree, out)
with open(target, 'w') as handle:
    handle.write('\n'.join(out))
print(f'liberty_power: {len(changed)} default groups of input pins made conditional', file=sys.stderr)
for pin in changed:
    print(f'  {pin}', file=sys.stderr)
