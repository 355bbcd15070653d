{%- macro m(name, d, g, s, b, dev) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_hv_{{ dev.type }} w={{ '%g' % dev.w }}u l={{ '%g' % dev.l }}u ng={{ dev.ng }}
{%- endmacro -%}
* {{ header }}
.subckt hoybq_ota INP INN OUT IBIAS VDD VSS

* input pair and tail
{{ m('in_p', 'fl', 'INP', 'tail', 'VDD', ota.device.input) }}
{{ m('in_n', 'fr', 'INN', 'tail', 'VDD', ota.device.input) }}
{{ m('tail', 'tail', 'vbp', 'VDD', 'VDD', ota.device.tail) }}

* folding branch
{{ m('sink_l', 'fl', 'IBIAS', 'VSS', 'VSS', ota.device.sink) }}
{{ m('sink_r', 'fr', 'IBIAS', 'VSS', 'VSS', ota.device.sink) }}
{{ m('ncas_l', 'nl', 'vcn', 'fl', 'VSS', ota.device.ncascode) }}
{{ m('ncas_r', 'OUT', 'vcn', 'fr', 'VSS', ota.device.ncascode) }}
{{ m('pcas_l', 'nl', 'vcp', 'pl', 'VDD', ota.device.pcascode) }}
{{ m('pcas_r', 'OUT', 'vcp', 'pr', 'VDD', ota.device.pcascode) }}
{{ m('mir_l', 'pl', 'nl', 'VDD', 'VDD', ota.device.mirror) }}
{{ m('mir_r', 'pr', 'nl', 'VDD', 'VDD', ota.device.mirror) }}

* local bias from the unit current at IBIAS
{{ m('nref', 'nr', 'IBIAS', 'VSS', 'VSS', ota.device.nref) }}
{{ m('nrefc', 'IBIAS', 'vcn', 'nr', 'VSS', ota.device.nrefcascode) }}
{{ m('nleg', 'vbp', 'IBIAS', 'VSS', 'VSS', ota.device.nref) }}
{{ m('pdio', 'vbp', 'vbp', 'VDD', 'VDD', ota.device.pdiode) }}
{{ m('pleg', 'vcn', 'vbp', 'VDD', 'VDD', ota.device.phalf) }}
{{ m('ncb', 'vcn', 'vcn', 'VSS', 'VSS', ota.device.ncbias) }}
{{ m('nlegb', 'vcp', 'IBIAS', 'VSS', 'VSS', ota.device.nhalf) }}
{{ m('pcb', 'vcp', 'vcp', 'VDD', 'VDD', ota.device.pcbias) }}
.ends hoybq_ota
