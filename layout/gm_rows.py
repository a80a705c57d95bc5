# LOGIC
# Code complements and bank decoder, the same in gm_cell and gm_cell_single.
LOGIC = [
    ("pmos", "Ifine4P Ifine3P Ifine2P D0IP D0PB D0PA D1PA D1PB D1IP Icoarse0P Icoarse1P "
             "D2IP D2PB D2PA D3PA D3PB D3IP Ifine1P Ifine0P"),
    ("nmos", "Ifine4N Ifine3N Ifine2N D0IN D0NB D0NA D1NA D1NB D1IN Icoarse0N Icoarse1N "
             "D2IN D2NB D2NA D3NA D3NB D3IN Ifine1N Ifine0N"),
]


# TAILS OF HALF A
def mains(kind, banks=range(4)):
    return [name % (kind, bank) for bank in banks for name in ("T%sa%d", "S%sa%d")]


def segments(kind, bit):
    return [name % (kind, bank, bit) for bank in range(4) for name in ("T%sa%dF%d", "S%sa%dF%d")]
