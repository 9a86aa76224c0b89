# Integrator layout: failures met while drawing

## MIM units too close to their neighbours

The first layout placed the MIM units 2.2 um apart by the generator's FIXED_BBOX. Magic's full rules then gave 1896 capm.11 errors (MIM cap spacing to unrelated metal3 below 1.34 um) in signoff's DRC of the layout. The bottom plate's via3 column sits outside the generator's box, so the metal3 of one unit came within 0.94 um of its neighbour's capm. layout/integrator.tcl now takes a MIM unit's extent from its metal3, and the same 2.2 um gap leaves 2.4 um.

## Output common mode 114 mV low on the extracted layout

The first extracted integrator failed the cmfb_loop bench at tt with pm_deg = -999, because the bench's operating-point check found the output common mode at 0.789 V against 0.903 V on the schematic. LVS matched, since it compares the total width of parallel fingers, but the layout had folded the schematic's m-copies into fingers of another width (the tail's 2.5 um copies as 12.5 um fingers, the 48 um sinks and top sources as 12 um fingers). The kit's models are binned by finger width, so the extracted mirrors no longer copied their diodes. Every layout finger now has the schematic's W/nf, and the extracted cell gives 0.903 V and 74.6 deg at tt. When the schematic folds a device into fingers, the layout table must take the same finger width.

## Gain 7 % low with the extracted integrator

The frame bench at tt gave 14.92 uV/e- with the extracted integrator, against 16.12 uV/e- on the schematic. Two things add up to this. Ra and Rb are drawn as four series segments, and the kit's res_high_po model adds its end resistance to every segment, so 4 x 28.36 um measures 37.50 kOhm against 36.37 kOhm for one 113.45 um resistor (+3.1 %, from an ngspice operating point at tt). Magic also extracts about 22 fF of fringe between the top and bottom plates of every 15.7 um MIM unit on top of the device itself, which puts 45 fF across each Cint (+4.5 %). Both belong in the schematic's sizing: the segments must be drawn in the schematic too, and the Cint units must be sized with the fringe counted. This is not fixed in the layout, which only copies the schematic.

## Open ends of the serpentine resistors

With the frozen device list, RCP, RCN, RD1 and RD2 are drawn as serpentines, and LVS of the extracted layout reported four resistor ends on nets of their own. The generator leaves a serpentine's end contacts in li with no mcon, so the via1 of the stub landed on nothing. The stub now brings its own mcon and metal1 at a serpentine's ends.

## Metal2 spacing at the short lvt nfets

In the same run, both DRC decks flagged metal2 spacing (m2.2, 8 in KLayout and 56 in Magic) at XMQP, XMQN and XMQR, and LVS found their fingers split between two gate nets. At L = 0.25 the generator puts every other gate contact at the bottom, where its stub ran 0.01 um from the source and drain stubs. These devices are now drawn as single fingers, one generator cell each, which keeps the schematic's finger width.

## Output common mode high just after the clear

With the frozen device list, the frame bench at tt prints out_cm_v = 1.002 V on the extracted integrator against 0.925 V on the schematic. out_cm_v is taken 10 ns after CLR falls. A scratch rerun of the frame deck on an earlier cut of this layout (out_cm_v = 1.003 V), with the common mode printed at more times, gave 0.921 V at 0.2 cycles into the frame, 0.925 V at 3 cycles, 1.003 V at 3.9 cycles, 0.912 V at 5 cycles and 0.923 V from 7 cycles on. So the common mode is right and only recovers more slowly from the release of the output short. The extracted outputs carry about 145 fF of wiring each, against the 10 fF that the schematic once estimated (about 166 fF after the resizing). After the integrator's later resizing (520 uA tail, wider input pair), the same figure is 0.951 V extracted against 0.898 V on the schematic at tt. This is not fixed. No row reads this figure, but the linearity and pedestal benches should be watched on the extracted cell.
