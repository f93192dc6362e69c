# generated from template/template.tcl; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE octim_sc18_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 6.120 ;
END octim_sc18_site

END LIBRARY
