# ------------------------------------------------------------------
#  switch.py : kit parameters a session of several cells sets
# ------------------------------------------------------------------
"""ngspice 45 keeps every model of the kit once a deck holds an `.if`
(inp_readall skips its pruning of unused models), and some of the kit's
unused resistor and capacitor models name parameters that the tt and ss
sections never define, so numparam stops on them. A session that switches
between cells with `.if` sets those names to 0 first. No model that a
cell uses reads any of them."""

UNSET = (
    "cl1d",    "cl1f",    "cl1p1",   "cm1d",    "cm1f",    "cm1l1",   "cm1p1",   "cm2d",
    "cm2f",    "cm2l1",   "cm2m1",   "cm2p1",   "cm3d",    "cm3f",    "cm3l1",   "cm3m1",
    "cm3m2",   "cm3p1",   "cm4d",    "cm4f",    "cm4l1",   "cm4m1",   "cm4m2",   "cm4m3",
    "cm4p1",   "cm5d",    "cm5f",    "cm5l1",   "cm5m1",   "cm5m2",   "cm5m3",   "cm5m4",
    "cm5p1",   "cp1f",    "crdld",   "crdlf",   "crdll1",  "crdlm1",  "crdlm2",  "crdlm3",
    "crdlm4",  "crdlm5",  "crdlp1",  "rcrdlcon", "rrdl",   "tol_rdl",
    "cl1dsw",  "cl1fsw",  "cl1p1sw", "cm1dsw",  "cm1fsw",  "cm1l1sw", "cm1p1sw", "cm2dsw",
    "cm2fsw",  "cm2l1sw", "cm2m1sw", "cm2p1sw", "cm3dsw",  "cm3fsw",  "cm3l1sw", "cm3m1sw",
    "cm3m2sw", "cm3p1sw", "cm4dsw",  "cm4fsw",  "cm4l1sw", "cm4m1sw", "cm4m2sw", "cm4m3sw",
    "cm4p1sw", "cm5dsw",  "cm5fsw",  "cm5l1sw", "cm5m1sw", "cm5m2sw", "cm5m3sw", "cm5m4sw",
    "cm5p1sw", "cp1fsw",  "crdldsw", "crdlfsw", "crdll1sw", "crdlm1sw", "crdlm2sw", "crdlm3sw",
    "crdlm4sw", "crdlm5sw", "crdlp1sw",
)


def unset_line():
    return ".param " + " ".join(f"{name}=0" for name in UNSET)
