# bedro_latch bench load on the cell supply

The first latch bench reported 36 uA of average supply current. The PMOS gates that load q and qn had their sources on the cell's own supply node and their drains on a bias source, so they conducted whenever q or qn was low and their current was counted as the cell's. The load devices now have drain, source and bulk tied to a separate supply (or to ground for NMOS), so they present only gate capacitance, and the cell draws 9.6 nA at tt.
