VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN central ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 6440 10880 ) ;
COMPONENTS 1 ;
    - any_nor prstk_aoi21_1 + PLACED ( 1380 2720 ) FS ;
END COMPONENTS
END DESIGN
