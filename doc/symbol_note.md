## Placing the driver in a schematic

xschem/rld_driver.sym is the xschem symbol of the whole driver, with the pins VDD, VSS, ELA, ERA, RLD and VMID in the order of the rld_driver subcircuit. Its spice_sym_def attribute writes `.include` of ip/rld_driver.sp into the netlist, with the absolute path found from the symbol's own folder, and xschem takes the instance's pin order from the `.subckt` line of that file. The chip's top level finds the symbol once the project's xschem/ folder is on its library path, for example in its xschemrc:

```
append XSCHEM_LIBRARY_PATH :/path/to/rld/xschem
```

ip/rld_driver.sp holds only the level above the cells, so the top level also includes the four cells, for example from a code block (devices/code_shown.sym) beside the symbol:

```
.include /path/to/rld/ip/rld_bias.sp
.include /path/to/rld/ip/rld_vref.sp
.include /path/to/rld/ip/rld_core.sp
.include /path/to/rld/ip/rld_cmnet.sp
```

ip/rld_core.sp includes rld_rfc.sp and rld_cs.sp from its own folder. To simulate the drawn core, include the extracted netlist that `signoff extract signoff/rld_core.toml rld_core` writes to build/extracted/rld_core.spice in place of ip/rld_core.sp. It has the same ports. The PDK's models come from the top level's own `.lib` line. tests/test_symbol.py netlists a schematic that places the symbol (tests/cases/rld_driver_place.sch) with xschem in batch mode and checks the instance line against the subcircuit's ports.
