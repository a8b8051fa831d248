# moomix macro antenna check

gds readonly true
gds read [file join [file dirname [info script]] .. build layout moomix_macro.gds]
load moomix_macro
select top cell
flatten moomix_macro_flat
load moomix_macro_flat
select top cell

# Extract connectivity alone, then check every gate's antenna ratio
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract no adjust
extract all
antennacheck debug
antennacheck
quit -noprompt
