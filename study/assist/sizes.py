# ---------------------------------------------------------------------------
# sizes.py  copy the write assist's sizes into its schematic
# ---------------------------------------------------------------------------
# Usage: python3 study/assist/sizes.py cells/write_assist.yaml xschem/write_assist.sch

import re
import sys

import yaml


def main(description, schematic):
    devices = yaml.safe_load(open(description))["devices"]
    text = open(schematic).read()
    for name, size in devices.items():
        pattern = re.compile(r"(\{name=%s\nL=)[0-9.]+(\nW=)[0-9.]+(\nnf=1\nmult=)[0-9]+" % name)
        text, count = pattern.subn(r"\g<1>%.2f\g<2>%.2f\g<3>%d" % (size["l"], size["w"], size["fingers"]), text)
        if count != 1:
            sys.exit(f"sizes: {name} is not found once in {schematic}")
    open(schematic, "w").write(text)


if __name__ == "__main__":
    main(*sys.argv[1:])
