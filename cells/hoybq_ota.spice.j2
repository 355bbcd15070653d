{#- The core of a position OTA is N times the unit's: the same fingers, N times as many. Its local bias is
    drawn once, and its one unit current sets N times the unit's current in the core. -#}
{%- macro m(name, d, g, s, b, kind, entry, times=1) -%}
{%- set dev = device(entry, kind) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_hv_{{ kind }} w={{ '%g' % (dev.w * times) }}u l={{ '%g' % dev.l }}u ng={{ dev.ng * times }}
{%- endmacro -%}
{%- set n = cores -%}
* {{ header }}
.subckt {{ cell }} INP INN OUT IBIAS VDD VSS

* core ({{ n }} x the unit's): input pair and tail
{{ m('in_p', 'fl', 'INP', 'tail', 'VDD', 'pmos', 'input', n) }}
{{ m('in_n', 'fr', 'INN', 'tail', 'VDD', 'pmos', 'input', n) }}
{{ m('tail', 'tail', 'vbp', 'VDD', 'VDD', 'pmos', 'tail', n) }}

* core: folding branch
{{ m('sink_l', 'fl', 'IBIAS', 'VSS', 'VSS', 'nmos', 'sink', n) }}
{{ m('sink_r', 'fr', 'IBIAS', 'VSS', 'VSS', 'nmos', 'sink', n) }}
{{ m('ncas_l', 'nl', 'vcn', 'fl', 'VSS', 'nmos', 'ncascode', n) }}
{{ m('ncas_r', 'OUT', 'vcn', 'fr', 'VSS', 'nmos', 'ncascode', n) }}
{{ m('pcas_l', 'nl', 'vcp', 'pl', 'VDD', 'pmos', 'pcascode', n) }}
{{ m('pcas_r', 'OUT', 'vcp', 'pr', 'VDD', 'pmos', 'pcascode', n) }}
{{ m('mir_l', 'pl', 'nl', 'VDD', 'VDD', 'pmos', 'mirror', n) }}
{{ m('mir_r', 'pr', 'nl', 'VDD', 'VDD', 'pmos', 'mirror', n) }}

* local bias from the unit current at IBIAS, once a position
{{ m('nref', 'nr', 'IBIAS', 'VSS', 'VSS', 'nmos', 'nref') }}
{{ m('nrefc', 'IBIAS', 'vcn', 'nr', 'VSS', 'nmos', 'nrefcascode') }}
{{ m('nleg', 'vbp', 'IBIAS', 'VSS', 'VSS', 'nmos', 'nref') }}
{{ m('pdio', 'vbp', 'vbp', 'VDD', 'VDD', 'pmos', 'pdiode') }}
{{ m('pleg', 'vcn', 'vbp', 'VDD', 'VDD', 'pmos', 'phalf') }}
{{ m('ncb', 'vcn', 'vcn', 'VSS', 'VSS', 'nmos', 'ncbias') }}
{{ m('nlegb', 'vcp', 'IBIAS', 'VSS', 'VSS', 'nmos', 'nhalf') }}
{{ m('pcb', 'vcp', 'vcp', 'VDD', 'VDD', 'pmos', 'pcbias') }}
.ends {{ cell }}
