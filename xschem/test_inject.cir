.subckt test_inject TIN INP INN VPIN INJ_P INJ_N HOLD_P HOLD_N BST_EN RST_N SET SET_B EN EN_B VDD VSS
* INJECTION CAPACITOR
CJ1 TIN J cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cinj = 1 pF
CJ2 TIN J cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cinj = 1 pF
CJ3 TIN J cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cinj = 1 pF
CJ4 TIN J cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cinj = 1 pF
CJ5 TIN J cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cinj = 1 pF
CJ6 TIN J cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cinj = 1 pF
CJ7 TIN J cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cinj = 1 pF
CJ8 TIN J cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cinj = 1 pF
CJ9 TIN J cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cinj = 1 pF
CJ10 TIN J cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cinj = 1 pF
* INJECTION AND HOLD SWITCHES
* Pin switches are thick-oxide, because thin-oxide overlap leakage moves a pin that only
* a pseudo-resistor biases, and minimum size, because their junctions add to C_net.
MNJP J IP INP VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum thick-oxide size on the pin
MPJP J IPB INP VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 ; matches MNJP
MNJN J IN INN VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum thick-oxide size on the pin
MPJN J INB INN VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 ; matches MNJN
MNJI J ID VPIN VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ; idle plate to VPIN
MPJI J IDB VPIN VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 ; matches MNJI
MNHP INP HP VPIN VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ; hold and clamp of INP
MPHP INP HPB VPIN VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 ; matches MNHP
MNHN INN HN VPIN VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ; hold and clamp of INN
MPHN INN HNB VPIN VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 ; matches MNHN
* DRIVERS
* Two inverters a control give both phases with equal delay from the same edge.
MD1N IPB INJ_P VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
MD1P IPB INJ_P VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic inverter
MD2N IP IPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
MD2P IP IPB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic inverter
MD3N INB INJ_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
MD3P INB INJ_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic inverter
MD4N IN INB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
MD4P IN INB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic inverter
MD5N HPB HOLD_P VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
MD5P HPB HOLD_P VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic inverter
MD6N HP HPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
MD6P HP HPB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic inverter
MD7N HNB HOLD_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
MD7P HNB HOLD_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic inverter
MD8N HN HNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
MD8P HN HNB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic inverter
* IDLE DECODE
MD9N ID IP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; NOR of the two injections
MD9M ID IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; second NOR input
MD9P ID9 IP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ; series pair, twice the inverter width
MD9Q ID IN ID9 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ; series pair
MD0N IDB ID VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
MD0P IDB ID VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic inverter
* BOOSTER ENABLE
MDAN ENI BST_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
MDAP ENI BST_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic inverter
MDBN EN ENI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
MDBP EN ENI VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic inverter
MDCN EN_B EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
MDCP EN_B EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic inverter
* SETTLE COMMAND
MDDN SET RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
MDDP SET RST_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic inverter
MDEN SET_B SET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
MDEP SET_B SET VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic inverter
.ends
