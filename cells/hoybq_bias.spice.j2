{%- macro m(name, d, g, s, b, kind, entry) -%}
{%- set dev = device(entry, kind) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_hv_{{ kind }} w={{ '%g' % dev.w }}u l={{ '%g' % dev.l }}u ng={{ dev.ng }}
{%- endmacro -%}
{%- macro r(name, plus, minus, entry) -%}
{%- set res = device(entry, 'rppd') -%}
X{{ name }} {{ plus }} {{ minus }} VSS rppd w={{ '%g' % res.w }}u l={{ '%g' % res.l }}u b={{ res.b }}
{%- endmacro -%}
{%- set outputs = setting('ota_outputs', 'count') -%}
* {{ header }}
.subckt hoybq_bias{% for k in range(outputs) %} IB{{ k }}{% endfor %} IBVCM VDD VSS

* beta multiplier: core_wide (K = 8 times core_diode) over the PTAT resistor
{{ m('n1', 'y', 'y', 'VSS', 'VSS', 'nmos', 'core_diode') }}
{{ m('n2', 'x', 'y', 's', 'VSS', 'nmos', 'core_wide') }}
{{ m('p3', 'x', 'x', 'VDD', 'VDD', 'pmos', 'core_mirror') }}
{{ m('p4', 'y', 'x', 'VDD', 'VDD', 'pmos', 'core_mirror') }}
{{ r('r1', 's', 'VSS', 'ptat') }}

* start-up: kick conducts from x to y until sense pulls its gate up to VDD
{{ m('kick', 'y', 'z', 'x', 'VDD', 'pmos', 'kick') }}
{{ m('sense', 'z', 'x', 'VDD', 'VDD', 'pmos', 'sense') }}
{{ m('load1', 'z', 'z', 'z1', 'VSS', 'nmos', 'sense_load') }}
{{ m('load2', 'z1', 'z1', 'z2', 'VSS', 'nmos', 'sense_load') }}
{{ m('load3', 'z2', 'z2', 'z3', 'VSS', 'nmos', 'sense_load') }}
{{ m('load4', 'z3', 'z3', 'VSS', 'VSS', 'nmos', 'sense_load') }}

* CTAT leg: the follower holds VGS of ctat_sense, biased by a PTAT copy, across the CTAT resistor
{{ m('pb', 'b', 'x', 'VDD', 'VDD', 'pmos', 'ptat_copy') }}
{{ m('n7', 'b', 'a', 'VSS', 'VSS', 'nmos', 'ctat_sense') }}
{{ m('n10', 'p', 'b', 'a', 'VSS', 'nmos', 'ctat_follower') }}
{{ r('r2', 'a', 'VSS', 'ctat') }}

* PTAT share, folded down and drawn from the tree reference
{{ m('pshare', 'np', 'x', 'VDD', 'VDD', 'pmos', 'ptat_share') }}
{{ m('nshare', 'np', 'np', 'VSS', 'VSS', 'nmos', 'share_diode') }}
{{ m('nsum', 'p', 'np', 'VSS', 'VSS', 'nmos', 'share_diode') }}

* tree reference: two units in parallel carry the sum, so each output is half of it
{{ m('pref_a', 'pr', 'p', 'VDD', 'VDD', 'pmos', 'tree_mirror') }}
{{ m('pref_b', 'pr', 'p', 'VDD', 'VDD', 'pmos', 'tree_mirror') }}
{{ m('prefc_a', 'p', 'pc', 'pr', 'VDD', 'pmos', 'tree_cascode') }}
{{ m('prefc_b', 'p', 'pc', 'pr', 'VDD', 'pmos', 'tree_cascode') }}
{{ m('ppc', 'pc', 'pc', 'VDD', 'VDD', 'pmos', 'cascode_diode') }}
{{ m('npc', 'pc', 'np', 'VSS', 'VSS', 'nmos', 'cascode_sink') }}

* outputs, one unit current each
{%- for k in range(outputs) %}
{{ m('pout' ~ k, 'o' ~ k, 'p', 'VDD', 'VDD', 'pmos', 'tree_mirror') }}
{{ m('pcas' ~ k, 'IB' ~ k, 'pc', 'o' ~ k, 'VDD', 'pmos', 'tree_cascode') }}
{%- endfor %}
{{ m('poutvcm', 'ovcm', 'p', 'VDD', 'VDD', 'pmos', 'tree_mirror') }}
{{ m('pcasvcm', 'IBVCM', 'pc', 'ovcm', 'VDD', 'pmos', 'tree_cascode') }}
.ends hoybq_bias
