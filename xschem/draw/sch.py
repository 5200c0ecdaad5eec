# placement helper: devices, wires and labels into xschem text
import sys
from kit import HEADER, MOS_FORMAT, junction
lines = list(HEADER)
n = {'l': 0, 'p': 0}
def um(v):
    return float(v.rstrip('u'))
def mos(kind, name, x, y, w, l, note=None, ng=1, flip=0):
    lines.append(f'C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 {flip} {{name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X '
                 f'{junction(um(w), ng)} {MOS_FORMAT}}}')
    if note:
        text(note, x + 40, y + (10 if kind == 'nmos' else -30))
def terminals(kind, x, y, flip=0):
    # pin points of a mos placed at x y; a flipped symbol has its gate on the right
    side = -1 if flip else 1
    top, bottom = ('d', 's') if kind == 'nmos' else ('s', 'd')
    return {'g': (x - 20 * side, y), top: (x + 20 * side, y - 30), bottom: (x + 20 * side, y + 30), 'b': (x + 20 * side, y)}
def cap(name, x, y, w, l, note=None):
    lines.append(f'C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}')
    if note:
        text(note, x + 20, y - 10)
def res(name, x, y, w, l, note=None, model='rppd'):
    lines.append(f'C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model={model} body=vss spiceprefix=X b=0 m=1}}')
    if note:
        text(note, x + 20, y - 10)
def cpara(name, x, y, c, note=None):
    lines.append(f'C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={c} spiceprefix=X}}')
    if note:
        text(note, x + 20, y - 10)
def lab(x, y, net, left=True):
    n['l'] += 1
    lines.append(f'C {{lab_pin.sym}} {x} {y} 0 {0 if left else 1} {{name=l{n["l"]} sig_type=std_logic lab={net}}}')
def pin(kind, x, y, net, flip=0):
    lines.append(f'C {{{kind}.sym}} {x} {y} 0 {flip} {{name=p{n["p"]} lab={net}}}')
    n['p'] += 1
def wire(*pts, net=''):
    for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
        lines.append(f'N {x1} {y1} {x2} {y2} {{lab={net}}}')
def text(s, x, y, size=0.2):
    lines.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')
def write(path):
    open(path, 'w').write('\n'.join(lines) + '\n')
