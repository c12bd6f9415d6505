[corner.tt]
cunit = "64 fF"
