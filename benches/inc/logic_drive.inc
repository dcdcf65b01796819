* logic_drive: seven kit standard-cell buffers that put static bench levels on the channel's logic
* pins, as the sequencer's output buffers do on the chip. Each input comes through 1 kOhm of
* source impedance; each buffer output is loaded by the channel's level-shifter input.
.subckt logic_drive VDDL VSS A1 A2 A3 A4 A5 A6 A7 Y1 Y2 Y3 Y4 Y5 Y6 Y7
R1 A1 B1 1k
R2 A2 B2 1k
R3 A3 B3 1k
R4 A4 B4 1k
R5 A5 B5 1k
R6 A6 B6 1k
R7 A7 B7 1k
XB1 Y1 B1 VDDL VSS sg13g2_buf_2
XB2 Y2 B2 VDDL VSS sg13g2_buf_2
XB3 Y3 B3 VDDL VSS sg13g2_buf_2
XB4 Y4 B4 VDDL VSS sg13g2_buf_2
XB5 Y5 B5 VDDL VSS sg13g2_buf_2
XB6 Y6 B6 VDDL VSS sg13g2_buf_2
XB7 Y7 B7 VDDL VSS sg13g2_buf_2
.ends logic_drive
