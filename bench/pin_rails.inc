* PIN DRIVER RAILS
vpinpre pinpre aon 0
vpinwle pinwle aon 0
vpinwe pinwe aon 0
vpinfast pinfast aon 0
vpina pina client 0
vpind pind client 0
