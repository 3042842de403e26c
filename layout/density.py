"""Maximum DC current of the SG13G2 metals and vias.

The figures are those of the table of maximum current densities in the SG13G2
process specification (section Process control parameters). That document is a
PDF of the kit, which no tool on these machines reads, so the values are typed
in here and every drawn core sizes its supply paths by them.
"""

# mA a um of width, with the flat limit that holds below the narrow width (um)
WIRE = {
    "Metal1": (1.0, 0.36, 0.36),
    "Metal2": (2.0, 0.3, 0.6),
    "Metal3": (2.0, 0.3, 0.6),
    "Metal4": (2.0, 0.3, 0.6),
    "Metal5": (2.0, 0.3, 0.6),
    "TopMetal1": (15.0, None, None),
    "TopMetal2": (16.0, None, None),
}

# mA a cut
CUT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}

# the cut that lands on each metal from below
CUT_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4",
             "TopMetal1": "TopVia1", "TopMetal2": "TopVia2"}


class DensityError(ValueError):
    """A wire or via array drawn too small for its current."""


def wire_ma(metal, width_um):
    """Largest DC current of a wire of this width."""
    if metal not in WIRE:
        raise DensityError(f"no current density for {metal}")
    if not width_um > 0:
        raise DensityError(f"{metal} wire of width {width_um} um")
    density, narrow, floor = WIRE[metal]
    if narrow is not None and width_um <= narrow:
        return floor
    return density * width_um


def cuts_ma(cut, count):
    """Largest DC current of an array of count cuts."""
    if cut not in CUT:
        raise DensityError(f"no current limit for {cut}")
    return CUT[cut] * count


def need_wire(what, metal, width_um, current_ma):
    if wire_ma(metal, width_um) < current_ma:
        raise DensityError(f"{what}: {metal} {width_um:.3g} um wide carries at most "
                           f"{wire_ma(metal, width_um):.3g} mA, {current_ma:.3g} mA needed")


def need_cuts(what, cut, count, current_ma):
    if cuts_ma(cut, count) < current_ma:
        raise DensityError(f"{what}: {count} {cut} carry at most {cuts_ma(cut, count):.3g} mA, "
                           f"{current_ma:.3g} mA needed")
