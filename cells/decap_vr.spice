* decap_vr: reference decoupling
.subckt decap_vr VRP VRN VSS
XC1 VRP VSS cap_cmim w=70u l=70u m=8 $ 53 pF at cap_bcs, bias independent
XC2 VRN VSS cap_cmim w=70u l=70u m=8 $ MIM, gate cap collapses at 0.4 V
.ends decap_vr
