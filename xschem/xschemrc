# ilistack xschem setup

# Load the kit's settings and symbol libraries
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Add the project's schematics and symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
