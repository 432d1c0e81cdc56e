# a garbled abstract: SIZE has no BY
VERSION 5.8 ;
MACRO probe
    CLASS CORE ;
    SIZE 4.08 2.72 ;
END probe
END LIBRARY
