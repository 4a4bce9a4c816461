# odcml

odcml generates SiGe HBT current-mode logic cells for the IHP SG13G2 PDK: clock
and data buffers, latches and dividers that run far above what CMOS rows reach. Each
cell is described once in Tcl (`cells/NAME.tcl`: npn13G2 Nx, tail current, rppd or
rsil load and swing), and from that description we write the xschem schematic and its
netlist, the Magic layout with its LEF, the Liberty timing views at tt and ss from our
own ngspice runs on the extracted netlists, and the Verilog model. Long wires use Ha and
Brewer's transimpedance-transconductance logic (ZGL).

The library runs from one supply, VCC = 2.8 V +/- 5 % (2.66 to 2.94 V), with VEE = 0 V
on the substrate. Logic pins are at CML levels, high at VCC and low at VCC - 0.3 V,
except the ZGL receiver's outputs (see its pins in the design document).
Switching devices are npn13G2 and current sources are npn13G2V, biased from a shared
rail VB. doc/design.rst explains the supply, the levels, the slice template, the
characterisation, the bias cell, the benches and the routed block, doc/headroom.rst reports every
device's headroom, doc/line_study.rst compares the ZGL pair with ECL on the paper's
3 mm line, and doc/design_review.rst holds the review of the plan.

## Cells

| cell | function | state |
| --- | --- | --- |
| odcml_buf_1 | CML buffer, Nx = 1, 1 mA | layout, LVS and DRC clean; Liberty at tt and ss |
| odcml_buf_2 | CML buffer, Nx = 2, 2 mA | layout, LVS and DRC clean; Liberty at tt and ss |
| odcml_eclbuf_1 | ECL buffer, L2 in and out, cascoded Nx = 1 pair, 1 mA followers | layout, LVS and DRC clean; Liberty of its own at tt and ss |
| odcml_eclbuf_2 | ECL line driver, cascoded Nx = 2 pair, 2 mA tail, 1.6 mA followers, 0.38 V swing | layout, LVS and DRC clean; Liberty of its own at tt and ss |
| odcml_eclbuf_3 | ECL line receiver, odcml_eclbuf_1 with a 0.38 V swing | layout, LVS and DRC clean; Liberty of its own at tt and ss |
| odcml_zgldrv_1 | ZGL driver, L1 in, 2 mA steered onto the line | layout, LVS and DRC clean; logic at tt and ss; Liberty without a timing arc |
| odcml_zglrcv_1 | ZGL receiver, common-base Nx = 2 pair on a 2 mA line, rsil loads, 500 fF MIM on the base | layout, LVS and DRC clean; Liberty at tt and ss |
| odcml_latch_1 | CML D-latch, transparent while CLK is high, 1 mA core, 0.5 mA clock followers | layout, LVS and DRC clean; Liberty with setup and hold at tt and ss |
| odcml_dff_1 | master-slave flip-flop on the rising CLK edge, two latch cores on one pair of clock followers | layout, LVS and DRC clean; Liberty with setup and hold at tt and ss |
| odcml_div2_1 | divide-by-2: the flip-flop with Q_N fed back to D inside the cell | layout, LVS and DRC clean; Liberty at tt and ss; div2 bench at 25 GHz and its maximum rate at tt and ss |
| odcml_bias_1 | VB reference for 24 tails of 1 mA, VB decoupling, 64 ohm line termination | layout, LVS and DRC clean; bias bench at tt and ss |

All of them sit in the routed block (`block/`). Every other cell of the library is still on the open list, `signoff/pending`.

## Tools

| tool | used for |
| --- | --- |
| IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` | device PCells, models, DRC and LVS decks |
| xschem 3.4 | schematics and their netlists |
| Magic 8.3 | layout and LEF |
| netgen | LVS (run by `signoff`) |
| KLayout with its Python module | the kit's PCells and DRC deck, the block's GDS |
| ngspice 45 | characterisation and simulation with the kit's models |
| OpenROAD | the routed block of every row cell (`block/block.tcl`) |
| `signoff` | the sign-off command |
| tclsh 8.6 with tcltest, GNU make | the generator and its tests |

`signoff` is the project's sign-off. It is configured in `signoff/odcml.toml`, which
includes the specification's locked limits (`signoff/odcml.limits.toml`, copied from
the shared lock and never edited). Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. Until every cell and bench exists the run ends
`SIGNOFF OPEN`, with each open item named in `signoff/pending`.

## Set-up

```
make          # builds every view of every cell into build/
make block    # places and routes the block of every row cell into build/block/
make eye      # our own run of the line benches at tt, the receiver's eyes into build/eye/
make headroom # our own headroom run at the fast HBT model, 2.94 V and 125 C
make test     # runs the project's tests, the headroom run and signoff run
```

`make` also extracts each layout with `signoff extract` (and the kit's sg13g2_dfrbp_1,
which the div2 bench wires as a divide-by-2 for comparison) and characterises the
extracted netlists, one ngspice process per cell and corner (`make JOBS=N` sets how
many run at once; the default is the number of cores). `make update` copies the
rebuilt schematics, netlists, LEF, Liberty, Verilog, bench decks and the block's
netlist over the committed ones. `signoff run` fails when a committed view differs from the rebuilt one,
so run it and commit after changing a cell or the generator.
