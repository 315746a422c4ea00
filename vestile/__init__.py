"""SKY130 layout generators"""

_PRIMITIVES = ("diff_pair", "pair", "mirror", "guard_ring")


# The primitives load gdstk, so they are imported on first use only. The bench
# post scripts import vestile.measure under a plain python3 that has no gdstk.
def __getattr__(name):
    if name in _PRIMITIVES:
        from vestile import primitives
        return getattr(primitives, name)
    raise AttributeError(f"module 'vestile' has no attribute '{name}'")
