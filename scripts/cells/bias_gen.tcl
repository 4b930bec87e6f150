# Types out xschem/bias_gen.sch and its symbol: tclsh scripts/cells/bias_gen.tcl
source [file join [file dirname [info script]] .. schematic.tcl]
sch::begin

# PINS

sch::pin in ibias
foreach net {vbp vbpc vbnc vbn} { sch::pin out $net }
sch::pin inout VDD
sch::pin inout VSS

# INPUT MIRROR

sch::text 0 -300 "INPUT MIRROR" 0.3
sch::fet MN0 nfet_01v8 0 0 ibias ibias VSS VSS 4 2 1 {
    {takes the 10 uA from the pin}
    {L = 2 um for the mirror accuracy}
}
sch::fet MN1 nfet_01v8 400 0 vbp ibias VSS VSS 4 2 1 {{10 uA into the vbp replica}}
sch::fet MN2 nfet_01v8 800 0 vbpc ibias VSS VSS 4 2 1 {{10 uA into the vbpc diode}}

# PMOS BIASES

sch::text 0 -1300 "PMOS BIASES" 0.3
sch::fet MPREP pfet_01v8 400 -1200 pmid vbp VDD VDD 45 3 2 {{replica of the OTA current sources, 10 uA}}
sch::fet MPV pfet_01v8 1200 -1200 vmid vbp VDD VDD 45 3 2 {{10 uA for the vbnc diode}}
sch::fet MPE pfet_01v8 1600 -1200 emid vbp VDD VDD 45 3 2 {{10 uA for the vbn replica}}
sch::fet MPREPC pfet_01v8 400 -1000 vbp vbpc pmid VDD 30 1 2 {
    {cascode at the OTA cascode density}
    {gives the replica the OTA source Vsd}
}
sch::fet MPVC pfet_01v8 1200 -1000 vbnc vbpc vmid VDD 30 1 2
sch::fet MPEC pfet_01v8 1600 -1000 vbn vbpc emid VDD 30 1 2
sch::fet MPCB pfet_01v8 800 -400 vbpc vbpc VDD VDD 1.6 1 1 {
    {narrow diode: vbpc sits one cascode Vsg plus 0.2 to 0.3 V below VDD}
}

# NMOS BIASES

sch::text 1200 -700 "NMOS BIASES" 0.3
sch::fet MNCB nfet_01v8 1200 -200 vbnc vbnc VSS VSS 0.8 1 1 {{narrow diode: folding nodes near 0.23 V at tt}}
sch::fet MNREPC nfet_01v8 1600 -400 vbn vbnc nmid VSS 12 1 2 {{cascode at the OTA cascode density}}
sch::fet MNREP nfet_01v8 1600 -200 nmid vbn VSS VSS 22.5 3 2 {
    {replica of the folding sinks, 2.25 um/uA}
    {its Vds equals the folding node, so vbn}
    {balances the OTA currents}
}

set here [file dirname [info script]]
sch::write [file join $here .. .. xschem bias_gen.sch] scripts/cells/bias_gen.tcl
sch::write_symbol [file join $here .. .. xschem bias_gen.sym] 80
