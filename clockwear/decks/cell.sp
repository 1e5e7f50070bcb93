* clockwear @purpose@: @cell@ at @corner@
.lib "@models@" @process@
.include "@netlist@"
.temp @temp@
.option @options@
.param vdd=@vdd@ ramp=0.1n cload=1f tdelay=@tdelay@
@params@
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
@sources@
@loads@
xdut @ports@ @cell@
.control
set num_threads=1
@control@
quit
.endc
.end
