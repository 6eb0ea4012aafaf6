"""Corner headers for runs outside signoff, read from the locked limits file."""
import argparse
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tupelo.limits.toml"
PDK_MODELS = "{pdk}/asap7/models/ngspice/7nm_{process}.pm"


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(name, pdk_root, cwire=None):
    corner = corners()[name]
    params = dict(corner.get("params", {}))
    if cwire is not None:
        params["cwire"] = cwire
    lines = [
        f"* {name}",
        ".include " + PDK_MODELS.format(pdk=pdk_root, process=corner["process"].upper()),
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--pdk-root", required=True)
    parser.add_argument("--cwire", type=float)
    args = parser.parse_args()
    print(header(args.corner, args.pdk_root, args.cwire), end="")


if __name__ == "__main__":
    main()
