* reference of the limiting stage alone: the amplifier in its high range, with
* its input terminated and its output loaded by 50 ohm to vcc, gives ref and
* takes the offset loop's trim, as in the receive path
iiref vss iref dc {iref}
vrefrange refrange vss {vdd}
rrefrange refrange range 1k
rrefin vss ain 50
rrefout vcc aout 50
xref ain aout vcc vss iref range pd ref trim gielink
