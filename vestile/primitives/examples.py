"""Drawn examples of every primitive"""

from vestile import primitives

EXAMPLES = {
    "sa_pair": lambda: primitives.diff_pair(w=2, l=0.5, nf=4, pattern="ABBA", dummies=1, ring="ptap",
                                            name="sa_pair"),
    "diffpair_nf2": lambda: primitives.diff_pair(w=1, l=0.5, nf=2, pattern="ABBA", dummies=0,
                                                 name="diffpair_nf2"),
    "diffpair_nf8": lambda: primitives.diff_pair(w=4, l=0.5, nf=8, pattern="ABBA", dummies=2,
                                                 name="diffpair_nf8"),
    "crosspair": lambda: primitives.pair("cross", w=1.68, l=0.15, nf=4, pattern="ABBA", dummies=1,
                                         name="crosspair"),
    # a row that ends on the second device, whose source wire runs on the dummies' usual side
    "crosspair_nf8": lambda: primitives.pair("cross", w=4, l=0.15, nf=8, pattern="ABBABAAB", dummies=1,
                                             name="crosspair_nf8"),
    "mirror_1to1": lambda: primitives.mirror("1:1", w=2, l=1, nf=4, pattern="ABAB", dummies=1,
                                             name="mirror_1to1"),
    "mirror_1to2": lambda: primitives.mirror("1:2", w=2, l=1, nf=4, pattern="ABAB", dummies=1,
                                             name="mirror_1to2"),
    "mirror_1to3": lambda: primitives.mirror("1:3", w=2, l=1, nf=4, pattern="ABAB", dummies=1,
                                             name="mirror_1to3"),
    "pmirror_1to2": lambda: primitives.mirror("1:2", w=2, l=1, nf=4, pattern="ABAB", dummies=1,
                                              kind="pfet", ring="ntap", name="pmirror_1to2"),
}
