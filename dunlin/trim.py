"""Binary search of the static Rz trim code on the sign of a settling criterion."""

CODES = range(8)


def search(residue_of):
    """The code whose criterion is nearest zero, and the criteria run on the way.

    residue_of(code) gives a signed settling criterion in percent, positive while the output has
    not yet reached its final value. More Rz makes it fall, so a positive value asks for a higher
    code. Three trials fix the bracket and the check takes the better of its two ends.
    """
    residues = {}
    code = 0
    for bit in (4, 2, 1):
        trial = code + bit
        residues[trial] = residue_of(trial)
        if residues[trial] > 0:
            code = trial
    ends = [end for end in (code, code + 1) if end in CODES]
    for end in ends:
        if end not in residues:
            residues[end] = residue_of(end)
    best = min(ends, key=lambda end: (abs(residues[end]), end))
    return best, residues
