* reflection at a pin fed from a 50 ohm source of EMF vemf
define s11_db(vpin, vemf) db(2*vpin/vemf - 1)
