# {{ name }}: written by ilistack.magic from the cell's parameters
drc off
snap internal
cellname create {{ name }}
load {{ name }} -silent
box values 0 0 0 0
{% for r in rects %}
box values {{ r.x0 // 5 }} {{ r.y0 // 5 }} {{ r.x1 // 5 }} {{ r.y1 // 5 }}
paint {{ r.layer }}
{% endfor %}
{% for l in labels %}
box values {{ l.x0 // 5 }} {{ l.y0 // 5 }} {{ l.x1 // 5 }} {{ l.y1 // 5 }}
label {{ l.text }} c {{ l.layer }}
{% if l.port %}
port make {{ l.port }}
port use {{ l.use }}
port class inout
{% endif %}
{% endfor %}
select top cell
cd {{ mag_dir }}
save {{ name }}
gds write {{ gds_path }}
{% if drc_report %}
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
set out [open {{ drc_report }} w]
puts $out "drc_count $count"
foreach {why boxes} [drc listall why] {
    foreach b $boxes { puts $out "$why :: $b" }
}
close $out
{% endif %}
quit -noprompt
