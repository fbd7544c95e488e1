# cfgpor_1 characterisation

drive 6e3

# CLR follows the supply, not an input, and the benches of signoff/cfgpor.toml
# judge it
output CLR none
pwell sub

leakage "" -start {} -events {}
