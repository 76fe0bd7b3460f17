* start from the operating point: the i tank is kicked first, then the q tank a quarter period
* later with the sign of sequence, which sets the lo sequence (+1: i leads)
.param sequence=1 kick=0.2m
ikick_i 0 xdut.tank_i_p pwl(0 0 20p 0 30p {kick} 70p {kick} 80p 0)
ikick_q 0 xdut.tank_q_p pwl(0 0 122p 0 132p {sequence*kick} 172p {sequence*kick} 182p 0)
