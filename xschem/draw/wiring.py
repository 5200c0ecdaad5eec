# placement helper for the stacker: devices, wires and labels into xschem text
from kit import HEADER, MOS_FORMAT, junction
lines = list(HEADER)
count = {'l': 0, 'p': 0}
pinpos = {}

def um(v):
    return float(v.rstrip('u'))

def text(s, x, y, size=0.2):
    lines.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')

def mos(kind, name, x, y, w, l, note=None, ng=1):
    lines.append(f'C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X '
                 f'{junction(um(w), ng)} {MOS_FORMAT}}}')
    pinpos[name] = {'g': (x - 20, y), 'top': (x + 20, y - 30), 'bot': (x + 20, y + 30), 'b': (x + 20, y)}
    if note:
        text(note, x + 40, y - 25)

def cap(name, x, y, w, l, note=None):
    lines.append(f'C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}')
    pinpos[name] = {'top': (x, y - 30), 'bot': (x, y + 30)}
    if note:
        text(note, x + 25, y - 10)

def res(name, x, y, w, l, note=None):
    lines.append(f'C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rppd body=vss spiceprefix=X b=0 m=1}}')
    pinpos[name] = {'top': (x, y - 30), 'bot': (x, y + 30)}
    if note:
        text(note, x + 25, y - 10)

CELLPINS = {
    'inv': {'A': (-40, 0), 'Y': (40, 0)}, 'buf': {'A': (-40, 0), 'X': (40, 0)}, 'dlygate4sd3': {'A': (-40, 0), 'X': (40, 0)},
    'nor2': {'A': (-60, -20), 'B': (-60, 20), 'Y': (60, 0)}, 'nand2': {'A': (-60, -20), 'B': (-60, 20), 'Y': (60, 0)},
    'and3': {'A': (-60, -40), 'B': (-60, 0), 'C': (-60, 40), 'X': (60, 0)},
}

def cell(name, kind, x, y, note=None):
    base = kind.rsplit('_', 1)[0]
    lines.append(f'C {{sg13g2_stdcells/sg13g2_{kind}.sym}} {x} {y} 0 0 {{name={name} VDD=vddd VSS=vss prefix=sg13g2_ }}')
    pinpos[name] = {k: (x + dx, y + dy) for k, (dx, dy) in CELLPINS[base].items()}
    if note:
        text(note, x - 40, y + 45)

def P(dev, pin):
    return pinpos[dev][pin]

def lab(pt, net, left=True):
    count['l'] += 1
    lines.append(f'C {{lab_pin.sym}} {pt[0]} {pt[1]} 0 {0 if left else 1} {{name=l{count["l"]} sig_type=std_logic lab={net}}}')

def port(kind, pt, net, flip=0):
    lines.append(f'C {{{kind}.sym}} {pt[0]} {pt[1]} 0 {flip} {{name=p{count["p"]} lab={net}}}')
    count['p'] += 1

def wire(*pts, net=''):
    for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
        lines.append(f'N {x1} {y1} {x2} {y2} {{lab={net}}}')

def stub(pt, net, dx=0, dy=0, left=True):
    end = (pt[0] + dx, pt[1] + dy)
    wire(pt, end)
    lab(end, net, left)

def write(path):
    open(path, 'w').write('\n'.join(lines) + '\n')
