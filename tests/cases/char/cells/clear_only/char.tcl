# clear_only characterisation

drive 6e3
output CLR none
pwell sub
leakage "" -start {} -events {}
