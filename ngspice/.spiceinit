* kept out of every deck folder, because a .spiceinit beside a deck wins over this one and over signoff's
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
