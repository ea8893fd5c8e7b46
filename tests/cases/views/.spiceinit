* Simulator settings for the views test
set ngbehavior=hsa
set num_threads=1
