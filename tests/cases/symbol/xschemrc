# Library path of the symbol testbench: xschem's own devices and the folder of the symbol under test
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :$env(INTEGRATOR_OTA_SYMBOLS)
