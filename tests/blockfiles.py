# ==============================================================================
# blockfiles.py: block results written as the model bench leaves them
# ==============================================================================
from model import nouref

TEMPS = nouref.TEMPERATURES


def write_corner(folder, result, temps=TEMPS):
    for temp in temps:
        label = f"{temp:g}"
        currents, vbe1, vbe8 = result["pnp"][temp]
        rows = [f"{i:.6e} {a:.9e} {i:.6e} {b:.9e}" for i, a, b in zip(currents, vbe1, vbe8)]
        (folder / nouref.FILES["pnp"].format(temp=label)).write_text("\n".join(rows) + "\n")
        for block in nouref.NEEDED:
            lines = [f"figure {name} = {value:.9g}" for name, value in result[block][temp].items()]
            (folder / nouref.FILES[block].format(temp=label)).write_text("\n".join(lines) + "\n")
