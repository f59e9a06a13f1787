* misfire-guard standby current at vdd
.include cells/trigger.spice
.include cells/clamp.spice

Vsupply src 0 {vdd}
Rsource src vdd 1
Cdomain vdd 0 10p
Xclamp vdd 0 clamp

.control
save v(vdd) i(vsupply)
* Idle current comes from a transient, because a failed operating point would silently
* start from a transient one.
tran 1n 5u 0 10n
let rail = v(vdd)
let idd = -i(vsupply)
write standby.raw rail idd
.endc
.end
