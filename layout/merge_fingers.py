#!/usr/bin/env python3
import argparse
import sys

MOS = ('sg13_lv_nmos', 'sg13_lv_pmos')


def merge(lines):
    """MOS fingers that are alike in nets, size and junctions become one device with m, which the
    kit's model multiplies exactly. A finger drawn with drain and source the other way round is
    turned first, with its junctions."""
    out = []
    groups = {}
    order = []
    for line in lines:
        fields = line.split()
        if line.startswith('+'):
            raise ValueError('continuation lines are not expected in the extracted netlist')
        if not fields or fields[0][0].upper() != 'X' or len(fields) < 6 or fields[5] not in MOS:
            if line.lower().startswith('.ends'):
                out.extend(write(groups[key]) for key in order)
                groups, order = {}, []
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = dict(field.split('=', 1) for field in fields[6:])
        if 'm' in params or params.get('ng', '1') != '1':
            out.append(line)
            continue
        if drain > source:
            drain, source = source, drain
            params['ad'], params['as'] = params['as'], params['ad']
            params['pd'], params['ps'] = params['ps'], params['pd']
        key = (drain, gate, source, bulk, model) + tuple(sorted(params.items()))
        if key not in groups:
            groups[key] = {'name': name, 'nets': (drain, gate, source, bulk, model), 'params': params, 'count': 0}
            order.append(key)
        groups[key]['count'] += 1
    return out


def write(group):
    params = ' '.join('%s=%s' % item for item in group['params'].items())
    count = ' m=%d' % group['count'] if group['count'] > 1 else ''
    return '%s %s %s%s' % (group['name'], ' '.join(group['nets']), params, count)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('extracted')
    parser.add_argument('merged')
    args = parser.parse_args()
    with open(args.extracted) as handle:
        lines = handle.read().splitlines()
    merged = merge(lines)
    devices = sum(1 for line in merged if len(line.split()) > 5 and line.split()[5] in MOS)
    with open(args.merged, 'w') as handle:
        handle.write('* %s, fingers on the same nets that are alike merged by layout/merge_fingers.py\n' % args.extracted)
        handle.write('\n'.join(merged) + '\n')
    sys.stdout.write('%s: %d MOS devices\n' % (args.merged, devices))


if __name__ == '__main__':
    main()
