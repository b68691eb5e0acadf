# R_B left open in the first transconductor layout

The first layout of tidmix_gm passed Magic's and KLayout's DRC on the transistor row but failed LVS. Netgen found eight nets in the layout against six in the schematic, with both ends of R_B on nets of their own and nothing of R_B on gate or vb.

R_B is turned on its side below the row, and the script placed it by the same procedure as the other cells, which reads the unturned cell's lower-left corner to find where the origin lands. After `clockwise 90` that corner is wrong, and R_B came to rest about 10 um right of and 12 um below its place, so the via from the gate link and the vb label both missed its heads.

The script now centres the turned resistor on its place from the bounding box of the instance itself, which works because the generated resistor is symmetric about its origin. The MOS and MIM cells keep the first procedure, since they are not turned.

`signoff run signoff/tidmix_gm.toml --only drc,lvs` on the drawn layout showed the open and matched after the fix.
