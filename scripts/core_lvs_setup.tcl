source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

# Magic extracts no isolbox diode, so the class is left out of the match.
ignore class "-circuit2 isolbox"
