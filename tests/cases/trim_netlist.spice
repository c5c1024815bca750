* Leaf cells for the trim bench stand-in

* The stand-in quotl subcircuit holds everything it needs, so no cell is listed here.
