* mendac dump level

* supply through its source resistance
vsupa supa 0 {vdd}
rsupa supa vdda 1

* full-scale current, every cell steered to dump, from a source of 10 MOhm
ifs vdda dump 51u
rfs vdda dump 10meg

xdump dump 0 mendac_dump

* solve the point once, in .control alone
.control
op
let dump_v = v(dump)
print dump_v
.endc
.end
