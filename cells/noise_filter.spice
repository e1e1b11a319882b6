* noise_filter
.subckt noise_filter vraw vfilt vss

* 2 MOhm rhigh in eight segments
XRF1 vraw mid1 vss rhigh w=1u l=183u b=0 m=1
XRF2 mid1 mid2 vss rhigh w=1u l=183u b=0 m=1
XRF3 mid2 mid3 vss rhigh w=1u l=183u b=0 m=1
XRF4 mid3 mid4 vss rhigh w=1u l=183u b=0 m=1
XRF5 mid4 mid5 vss rhigh w=1u l=183u b=0 m=1
XRF6 mid5 mid6 vss rhigh w=1u l=183u b=0 m=1
XRF7 mid6 mid7 vss rhigh w=1u l=183u b=0 m=1
XRF8 mid7 vfilt vss rhigh w=1u l=183u b=0 m=1

* 50 pF cap_cmim in eight plates
* vss on the top plate (TopMetal1), so that the plates shield vfilt from whatever runs above the
* block, and vfilt on the bottom plate (Metal5). The first node is the top plate.
XCF1 vss vfilt cap_cmim w=64.5u l=64.5u m=1
XCF2 vss vfilt cap_cmim w=64.5u l=64.5u m=1
XCF3 vss vfilt cap_cmim w=64.5u l=64.5u m=1
XCF4 vss vfilt cap_cmim w=64.5u l=64.5u m=1
XCF5 vss vfilt cap_cmim w=64.5u l=64.5u m=1
XCF6 vss vfilt cap_cmim w=64.5u l=64.5u m=1
XCF7 vss vfilt cap_cmim w=64.5u l=64.5u m=1
XCF8 vss vfilt cap_cmim w=64.5u l=64.5u m=1
.ends noise_filter
