set num_threads=1
set ngbehavior=hsa
osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
