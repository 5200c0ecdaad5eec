# text shared by the placement scripts
HEADER = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
MOS_FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'


def junction(width, fingers=1):
    # drain and source 0.34 um long; fingers // 2 + 1 strips of one finger's width on each side,
    # which counts every strip that a drain or source shares between two fingers
    finger = width / fingers
    strips = fingers // 2 + 1
    area = finger * 0.34 * strips
    perimeter = 2 * (finger + 0.34) * strips
    return f'as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u'
