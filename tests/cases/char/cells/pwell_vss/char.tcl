# pwell_vss characterisation

drive 6e3
output CLR none
pwell VSS
