* ------------------------------------------------------------------
* vasgate.spice  read-out channel, top level
* ------------------------------------------------------------------

.include vasgate_channel.spice
.include ../build/vasgate_seq.spice

.subckt vasgate VDDA VSS VDDD CLK RST_N REQ CONT DS DR VOUT VALID

* sequencer
xseq VDDD VSS CLK RST_N REQ CONT en reset sample sample_n VALID vasgate_seq

* analog channel
xchannel VDDA VSS en reset sample sample_n DS DR VOUT vasgate_channel

.ends vasgate
