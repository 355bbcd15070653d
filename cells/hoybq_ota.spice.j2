{%- macro m(name, d, g, s, b, kind, entry) -%}
{%- set dev = device(entry, kind) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_hv_{{ kind }} w={{ '%g' % dev.w }}u l={{ '%g' % dev.l }}u ng={{ dev.ng }}
{%- endmacro -%}
* {{ header }}
.subckt hoybq_ota INP INN OUT IBIAS VDD VSS

* input pair and tail
{{ m('in_p', 'fl', 'INP', 'tail', 'VDD', 'pmos', 'input') }}
{{ m('in_n', 'fr', 'INN', 'tail', 'VDD', 'pmos', 'input') }}
{{ m('tail', 'tail', 'vbp', 'VDD', 'VDD', 'pmos', 'tail') }}

* folding branch
{{ m('sink_l', 'fl', 'IBIAS', 'VSS', 'VSS', 'nmos', 'sink') }}
{{ m('sink_r', 'fr', 'IBIAS', 'VSS', 'VSS', 'nmos', 'sink') }}
{{ m('ncas_l', 'nl', 'vcn', 'fl', 'VSS', 'nmos', 'ncascode') }}
{{ m('ncas_r', 'OUT', 'vcn', 'fr', 'VSS', 'nmos', 'ncascode') }}
{{ m('pcas_l', 'nl', 'vcp', 'pl', 'VDD', 'pmos', 'pcascode') }}
{{ m('pcas_r', 'OUT', 'vcp', 'pr', 'VDD', 'pmos', 'pcascode') }}
{{ m('mir_l', 'pl', 'nl', 'VDD', 'VDD', 'pmos', 'mirror') }}
{{ m('mir_r', 'pr', 'nl', 'VDD', 'VDD', 'pmos', 'mirror') }}

* local bias from the unit current at IBIAS
{{ m('nref', 'nr', 'IBIAS', 'VSS', 'VSS', 'nmos', 'nref') }}
{{ m('nrefc', 'IBIAS', 'vcn', 'nr', 'VSS', 'nmos', 'nrefcascode') }}
{{ m('nleg', 'vbp', 'IBIAS', 'VSS', 'VSS', 'nmos', 'nref') }}
{{ m('pdio', 'vbp', 'vbp', 'VDD', 'VDD', 'pmos', 'pdiode') }}
{{ m('pleg', 'vcn', 'vbp', 'VDD', 'VDD', 'pmos', 'phalf') }}
{{ m('ncb', 'vcn', 'vcn', 'VSS', 'VSS', 'nmos', 'ncbias') }}
{{ m('nlegb', 'vcp', 'IBIAS', 'VSS', 'VSS', 'nmos', 'nhalf') }}
{{ m('pcb', 'vcp', 'vcp', 'VDD', 'VDD', 'pmos', 'pcbias') }}
.ends hoybq_ota
