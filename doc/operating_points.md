# Operating points

Written by `make oppoint` (siskin/oppoint.py) on 2026-12-22 from the oppoint bench on the
schematic netlists at ss_cold, ff_cold. Each figure is the smallest vds - vdsat of a signal-path transistor over
nine snapshots of a 50 ke- frame: just after RST rises, in the clear, just after RST falls, at the end
of the reset-level window, after the transfer, just after the signal window opens, at its end, and at
the start and end of the following HOLD. The reset amplifier is judged only while RST is high.
Switches, dummies, MOS capacitors and logic drivers are left out. The target is at least 100 mV.

| Cell | ss_cold, smallest (mV) | device and snapshot | ff_cold, smallest (mV) | device and snapshot |
|---|---|---|---|---|
| bias | 513 | XMN2, rst_fall | 586 | XMN1, rst_rise |
| integrator | 15 | XMSN, rst_fall | -36 | XMIP, hold_start |
| preamp | 90 | XMS2, hold_start | 119 | XMS2, hold_start |
| reset_amp | -37 | XMNA, rst_rise | -40 | XMNA, rst_rise |
| s2d | 128 | XMP1, rst_fall | 176 | XM5, phis_start |

## Every device

| Cell | Device | ss_cold (mV) | at | ff_cold (mV) | at |
|---|---|---|---|---|---|
| bias | XMN1 | 608 | rst_fall | 586 | rst_rise |
| bias | XMN2 | 513 | rst_fall | 928 | rst_fall |
| bias | XMO1 | 534 | transfer | 808 | rst_rise |
| bias | XMO2 | 519 | hold_start | 805 | rst_rise |
| bias | XMO3 | 581 | rst_fall | 869 | rst_fall |
| bias | XMO4 | 688 | rst_rise | 981 | rst_rise |
| bias | XMP1 | 677 | rst_fall | 964 | rst_fall |
| bias | XMP2 | 756 | clear | 607 | rst_rise |
| integrator | XMB1 | 622 | hold_start | 600 | hold_start |
| integrator | XMB10 | 963 | hold_start | 925 | hold_end |
| integrator | XMB11 | 24 | rst_fall | 36 | rst_fall |
| integrator | XMB12 | 368 | hold_end | 706 | hold_end |
| integrator | XMB13 | 1052 | rst_fall | 1038 | rst_fall |
| integrator | XMB2 | 137 | clear | 443 | hold_start |
| integrator | XMB3 | 1178 | rst_rise | 1168 | hold_end |
| integrator | XMB4B | 686 | rst_rise | 994 | hold_start |
| integrator | XMB5 | 553 | rst_rise | 490 | hold_start |
| integrator | XMB6 | 40 | hold_start | 54 | rst_fall |
| integrator | XMB7 | 587 | rst_rise | 832 | hold_start |
| integrator | XMB8 | 652 | hold_start | 637 | rst_fall |
| integrator | XMB9 | 458 | clear | 820 | clear |
| integrator | XMCNN | 359 | hold_start | 229 | phis_end |
| integrator | XMCNP | 639 | rst_fall | 589 | hold_start |
| integrator | XMCPN | 684 | rst_rise | 810 | transfer |
| integrator | XMCPP | 380 | hold_end | 154 | hold_end |
| integrator | XMIN | 819 | rst_fall | 522 | hold_start |
| integrator | XMIP | 797 | hold_start | -36 | hold_start |
| integrator | XMKN | 22 | hold_start | 9 | hold_start |
| integrator | XMKP | 34 | rst_fall | 51 | rst_fall |
| integrator | XMQN | 1314 | hold_end | 1316 | hold_end |
| integrator | XMQP | 1316 | hold_end | 1322 | hold_end |
| integrator | XMQR | 1387 | hold_end | 1423 | hold_end |
| integrator | XMQT | 106 | hold_start | 404 | hold_start |
| integrator | XMSN | 15 | rst_fall | 30 | rst_fall |
| integrator | XMSP | 15 | rst_fall | 28 | hold_start |
| integrator | XMTAIL | 387 | hold_end | 855 | hold_end |
| preamp | XM1 | 686 | hold_start | 467 | hold_start |
| preamp | XM2 | 695 | rst_fall | 495 | rst_rise |
| preamp | XMB0 | 669 | hold_end | 647 | hold_start |
| preamp | XMB1 | 571 | transfer | 1009 | transfer |
| preamp | XMB2 | 692 | hold_end | 523 | rst_fall |
| preamp | XMB3 | 418 | phir_end | 667 | hold_start |
| preamp | XMB4 | 703 | hold_start | 687 | phis_end |
| preamp | XMB5 | 543 | transfer | 975 | hold_start |
| preamp | XMB6 | 557 | hold_end | 377 | hold_end |
| preamp | XMB7 | 590 | phir_end | 866 | clear |
| preamp | XMB8 | 582 | hold_start | 551 | phis_end |
| preamp | XMC1 | 400 | clear | 804 | rst_fall |
| preamp | XMC2 | 393 | transfer | 319 | hold_start |
| preamp | XMF | 978 | transfer | 1289 | transfer |
| preamp | XMN2 | 920 | hold_end | 849 | rst_fall |
| preamp | XMNF | 273 | hold_end | 246 | rst_fall |
| preamp | XMP1 | 133 | rst_fall | 131 | rst_fall |
| preamp | XMP2 | 134 | rst_fall | 161 | rst_fall |
| preamp | XMP3 | 457 | hold_start | 208 | hold_start |
| preamp | XMP4 | 460 | hold_start | 727 | rst_fall |
| preamp | XMP5 | 237 | transfer | 531 | transfer |
| preamp | XMS1 | 105 | rst_fall | 130 | rst_fall |
| preamp | XMS2 | 90 | hold_start | 119 | hold_start |
| preamp | XMT | 317 | rst_fall | 726 | clear |
| reset_amp | XMA | 428 | clear | 328 | clear |
| reset_amp | XMB | 426 | clear | 332 | clear |
| reset_amp | XMB0 | 669 | clear | 647 | clear |
| reset_amp | XMB1 | 453 | clear | 830 | clear |
| reset_amp | XMB2 | 293 | rst_rise | 490 | rst_rise |
| reset_amp | XMNA | -37 | rst_rise | -40 | rst_rise |
| reset_amp | XMNB | -37 | rst_rise | -39 | rst_rise |
| reset_amp | XMNC | 264 | clear | 585 | clear |
| reset_amp | XMNO | 332 | clear | 302 | clear |
| reset_amp | XMPC | -36 | rst_rise | -37 | rst_rise |
| reset_amp | XMPO | 1056 | clear | 1390 | clear |
| reset_amp | XMTA | 164 | clear | 525 | clear |
| reset_amp | XMTB | 164 | clear | 525 | clear |
| s2d | XM1 | 539 | hold_start | 440 | hold_start |
| s2d | XM2 | 493 | phis_start | 404 | phis_start |
| s2d | XM3 | 525 | hold_end | 500 | rst_rise |
| s2d | XM4 | 577 | rst_rise | 536 | hold_start |
| s2d | XM5 | 235 | hold_start | 176 | phis_start |
| s2d | XMB0 | 668 | hold_start | 643 | hold_start |
| s2d | XMB1 | 652 | hold_start | 1109 | rst_fall |
| s2d | XMP0 | 687 | rst_fall | 517 | hold_start |
| s2d | XMP1 | 128 | rst_fall | 480 | rst_rise |
| s2d | XMP2 | 1011 | hold_end | 1317 | hold_end |
