# dial-peak xschem rc: the kit's rc, plus this folder so cells find each other as <cell>/<cell>.sym.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
