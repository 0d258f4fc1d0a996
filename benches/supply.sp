* mendac supply current at code 255

.include include/frame.inc
.include include/load.inc
.include include/static.inc

vcode code 0 255
vpd ctl_pd 0 0
vkick ctl_kick 0 0

.control
op
let idd_ua = -i(vsupa)*1e6
let iddd_ua = -i(vsupd)*1e6
print idd_ua iddd_ua
.endc
.end
