.subckt core vdd vss inp inn outp outn fbp fbn vcm vbn vbp vcn vcp

* The OTA drains (outp, outn) and the feedback net (fbp, fbn) are separate ports so that
* a loop probe can cut both loops at the core. Every other level joins them.

xota vdd vss inp inn outp outn cmc vbn vbp vcn vcp ota
xcmfb vdd vss fbp fbn vcm cmc vbp cmfb

* FEEDBACK RESISTOR, POSITIVE SIDE
* Ten segments carry the body capacitance along the resistor, 4.89 MOhm in all.
xrfp0 inp rfp1 vss rhigh w=0.5u l=150.9u b=0 m=1 ; 489 kOhm, 1360 Ohm/sq, trimmed so the slow corner keeps 5 % under the gain limit
xrfp1 rfp1 rfp2 vss rhigh w=0.5u l=150.9u b=0 m=1
xrfp2 rfp2 rfp3 vss rhigh w=0.5u l=150.9u b=0 m=1
xrfp3 rfp3 rfp4 vss rhigh w=0.5u l=150.9u b=0 m=1
xrfp4 rfp4 rfp5 vss rhigh w=0.5u l=150.9u b=0 m=1
xrfp5 rfp5 rfp6 vss rhigh w=0.5u l=150.9u b=0 m=1
xrfp6 rfp6 rfp7 vss rhigh w=0.5u l=150.9u b=0 m=1
xrfp7 rfp7 rfp8 vss rhigh w=0.5u l=150.9u b=0 m=1
xrfp8 rfp8 rfp9 vss rhigh w=0.5u l=150.9u b=0 m=1
xrfp9 rfp9 fbp vss rhigh w=0.5u l=150.9u b=0 m=1

* FEEDBACK RESISTOR, NEGATIVE SIDE
xrfn0 inn rfn1 vss rhigh w=0.5u l=150.9u b=0 m=1
xrfn1 rfn1 rfn2 vss rhigh w=0.5u l=150.9u b=0 m=1
xrfn2 rfn2 rfn3 vss rhigh w=0.5u l=150.9u b=0 m=1
xrfn3 rfn3 rfn4 vss rhigh w=0.5u l=150.9u b=0 m=1
xrfn4 rfn4 rfn5 vss rhigh w=0.5u l=150.9u b=0 m=1
xrfn5 rfn5 rfn6 vss rhigh w=0.5u l=150.9u b=0 m=1
xrfn6 rfn6 rfn7 vss rhigh w=0.5u l=150.9u b=0 m=1
xrfn7 rfn7 rfn8 vss rhigh w=0.5u l=150.9u b=0 m=1
xrfn8 rfn8 rfn9 vss rhigh w=0.5u l=150.9u b=0 m=1
xrfn9 rfn9 fbn vss rhigh w=0.5u l=150.9u b=0 m=1

* FEEDBACK CAPACITORS
xcfp inp fbp cap_cmim w=7.7u l=7.7u ; 90 fF, top plate on the quiet input
xcfn inn fbn cap_cmim w=7.7u l=7.7u

.ends core
