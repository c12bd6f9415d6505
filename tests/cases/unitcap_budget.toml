[corner.tt]
cunit = 64.0e-15

[corner.ss_hot]
cunit = 80.0e-15
