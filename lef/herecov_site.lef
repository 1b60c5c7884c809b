# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.
VERSION 5.8 ;
SITE herecov_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 4.20 ;
END herecov_site

END LIBRARY
