# picoz: IHP SG13G2 kit setup plus the block symbols in this folder

# Force the kit name: a PDK variable left over from another kit breaks the kit rc.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
