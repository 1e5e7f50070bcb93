* clockwear states deck: every cell at @corner@
.lib "@models@" @process@
@includes@
.temp @temp@
.option @options@
.param vdd=@vdd@
@params@
@supplies@
@sources@
@instances@
.control
set num_threads=1
@control@
quit
.endc
.end
