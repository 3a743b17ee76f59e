.subckt lo_ladder vref vh vl level vss

* ten equal segments, 2 above vh, 5 between, 3 below vl; the middle one is split in halves for the level tap
xsegment1 vref top1 vss rppd w=1u l=42u
xsegment2 top1 vh vss rppd w=1u l=42u
xsegment3 vh mid1 vss rppd w=1u l=42u
xsegment4 mid1 mid2 vss rppd w=1u l=42u
xsegment5a mid2 level vss rppd w=1u l=21u
xsegment5b level mid3 vss rppd w=1u l=21u
xsegment6 mid3 mid4 vss rppd w=1u l=42u
xsegment7 mid4 vl vss rppd w=1u l=42u
xsegment8 vl bottom1 vss rppd w=1u l=42u
xsegment9 bottom1 bottom2 vss rppd w=1u l=42u
xsegment10 bottom2 vss vss rppd w=1u l=42u

* tap decoupling, about 1 pf each
xcap_high vh vss cap_cmim w=25.8u l=25.8u
xcap_low vl vss cap_cmim w=25.8u l=25.8u
xcap_level level vss cap_cmim w=25.8u l=25.8u

.ends
