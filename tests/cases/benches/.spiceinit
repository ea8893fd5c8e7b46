* Simulator settings for the bench tests
set ngbehavior=hsa
set num_threads=1
