* bedro in its test fixture: supply through 1 ohm with 10 pF of chip decoupling at the pins, en
* through 1 kohm from a source that follows the supply ramp (enabled=1) or stays low (enabled=0) and
* falls in enedge seconds at endrop, static trim pins through 1 kohm, clk loading a divide-by-two flip-flop on
* its own supply

* supply
vsupply supply 0 pwl(0 {vstart} {tramp} {vdd})
rsupply supply vdd 1
cdecoupling vdd 0 10p
venable ensource 0 pwl(0 {vstart*enabled} {tramp} {vdd*enabled} {endrop} {vdd*enabled} {endrop + enedge} 0)
renable ensource en 1k

* trim code, bit k high when floor(code / 2^k) is odd
vtrim0 trimsrc0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trimsrc1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trimsrc2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trimsrc3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trimsrc4 0 {vdd*(floor(code/16)-2*floor(code/32))}
rtrim0 trimsrc0 trim0 1k
rtrim1 trimsrc1 trim1 1k
rtrim2 trimsrc2 trim2 1k
rtrim3 trimsrc3 trim3 1k
rtrim4 trimsrc4 trim4 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 clk ready bedro

* load flip-flop, its current kept out of the supply figure
vloadsupply loadvdd 0 {vdd}
xload div divn clk divn loadvdd loadvdd 0 sg13g2_dfrbp_1
cready ready 0 10f
