* clockwear closed-loop ring @profile@: @stages@ stages of @cell@ and @buffer@ at @corner@
.lib "@models@" @process@
@includes@
.temp @temp@
.option @options@
.param vdd=@vdd@
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
venb ENB 0 @enable@
@instances@
@wires@
c_buffer_out buffer_out 0 @buffer_load@
.ic @initial@
.control
set num_threads=1
@control@
quit
.endc
.end
