# via stack from met1 down to li1
dict create call {octim::pc::viastack {0 0 1 1} met1 li1} param to rule stack
