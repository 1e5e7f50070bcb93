* clockwear model equivalence deck: @cells@ at @corner@
.lib "@models@" @process@
@includes@
.temp @temp@
.option @options@
.param vdd=@vdd@
@supplies@
@sources@
@loads@
@instances@
.control
set num_threads=1
set numdgt=16
@control@
quit
.endc
.end
